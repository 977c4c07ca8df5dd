* Code pins at their highest codes, through 100 ohm
vfc0 fc0_source 0 dc {vdd}
vfc1 fc1_source 0 dc {vdd}
vfc2 fc2_source 0 dc {vdd}
vfc3 fc3_source 0 dc {vdd}
vfc4 fc4_source 0 dc {vdd}
vq0 q0_source 0 dc {vdd}
vq1 q1_source 0 dc {vdd}
vq2 q2_source 0 dc {vdd}
vq3 q3_source 0 dc {vdd}
vq4 q4_source 0 dc {vdd}
rfc0 fc0_source fc0 100
rfc1 fc1_source fc1 100
rfc2 fc2_source fc2 100
rfc3 fc3_source fc3 100
rfc4 fc4_source fc4 100
rq0 q0_source q0 100
rq1 q1_source q1 100
rq2 q2_source q2 100
rq3 q3_source q3 100
rq4 q4_source q4 100
