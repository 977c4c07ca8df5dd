"""Block characterisation and the Verilog-A model."""

import dataclasses
import math

import numpy as np

from . import bench, measure
from .spice import SimulationError, signoff_files

MODEL_NAME = "hogpass_fit"
CAP_HZ = 250e6
SWEEP_V = 0.3
FIT_SPAN_V = 0.25
NOISE_SWEEP = "dec 10 1e3 1e9"
LOAD_F = 100e-15

# Every block sits at the level of a closed ladder copy, whose nodes and inputs are tied
# together, so each is biased as the ladder's nodes are.
BLOCKS = """
* operating level
xclosed level level level level level level level level vf vq 0 ladder
ehold hold 0 level 0 1

* differential drive about the level
vdiff diff 0 dc 0 ac 1
eunitp unit_inp hold diff 0 0.5
eunitn unit_inn hold diff 0 -0.5
ebufferp buffer_drive_p hold diff 0 0.5
ebuffern buffer_drive_n hold diff 0 -0.5
vbufferp buffer_drive_p buffer_inp dc 0
vbuffern buffer_drive_n buffer_inn dc 0

* unit driven, its outputs held through sensing sources
xunit unit_inp unit_inn unit_p unit_n vf 0 transconductor
xunitload unit_p unit_n vf vq 0 node_load
vunitp unit_p hold dc 0
vunitn unit_n hold dc 0
hunit unit_current 0 poly(2) vunitp vunitn 0 1 -1

* unit held, its outputs driven
xheld hold hold held_p held_n vf 0 transconductor
xheldload held_p held_n vf vq 0 node_load
eheldp held_drive_p hold diff 0 0.5
eheldn held_drive_n hold diff 0 -0.5
vheldp held_drive_p held_p dc 0
vheldn held_drive_n held_n dc 0

* buffer driven into the macro's load
xbuffer buffer_inp buffer_inn buffer_p buffer_n vf vq 0 buffer
cbufferp buffer_p 0 100f
cbuffern buffer_n 0 100f
bbuffercm buffer_cm 0 v=(v(buffer_p)+v(buffer_n))/2

* buffer held, its outputs driven about their own level and sensed
xbufferheld hold hold bheld_p bheld_n vf vq 0 buffer
vbheldp bheld_p buffer_cm dc 0 ac 0.5
vbheldn bheld_n buffer_cm dc 0 ac -0.5
hbuffer buffer_current 0 poly(2) vbheldp vbheldn 0 1 -1

"""


# The ladder's ports, and the copies of the ladder that drive one port each while every
# other port is held at the level through a sensing source of its own.
PORTS = ("in", "1", "2", "3")


def ladder_copies():
    lines = []
    for drive in PORTS:
        lines.append(f"* ladder driven on {'the input' if drive == 'in' else 'node ' + drive}")
        nets = []
        for port in PORTS:
            for side, amplitude in (("p", 0.5), ("n", -0.5)):
                net = f"l{drive}_{port}{side}"
                stimulus = f" ac {amplitude}" if port == drive else ""
                lines.append(f"vl{drive}_{port}{side} {net} hold dc 0{stimulus}")
                nets.append(net)
        lines.append(f"xl{drive} {' '.join(nets)} vf vq 0 ladder")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Parameters:
    """Model parameters, each for one side of a differential pair."""
    gm: float
    g3: float
    go: float
    go3: float
    sw: float
    kf: float
    c1: float
    c2: float
    c3: float
    cin: float
    c1in: float
    cin1: float
    c12: float
    c21: float
    c23: float
    c32: float
    a1: float
    a3: float
    gob: float
    cbo: float
    cbi: float
    vocm: float
    sbw: float
    kbf: float

    def card(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in dataclasses.fields(self))
        return f".model {MODEL_NAME} hogpass_model {values}"

    @property
    def buffer_pole_hz(self):
        return self.gob / (2 * math.pi * (self.cbo + LOAD_F))

    def summary(self):
        return {
            "gm_us": self.gm * 1e6, "go_us": self.go * 1e6, "g3_ua_per_v3": self.g3 * 1e6,
            "c1_ff": self.c1 * 1e15, "c2_ff": self.c2 * 1e15, "c3_ff": self.c3 * 1e15, "cin_ff": self.cin * 1e15,
            "unit_white_pa": math.sqrt(self.sw) * 1e12, "unit_corner_khz": self.kf / self.sw / 1e3,
            "buffer_gain": self.a1, "buffer_pole_mhz": self.buffer_pole_hz / 1e6, "buffer_cin_ff": self.cbi * 1e15,
        }


def blocks_deck():
    header, netlist = signoff_files()
    return f"""* hogpass blocks for the model
.include {header}
.include {netlist}

* regulated supplies, set to the macro's
vvf vf 0 dc 1.2
vvq vq 0 dc 1.0
{BLOCKS}
{ladder_copies()}
.end
"""


def _current_into(session, source, volts=0.5):
    """Admittance into the circuit from an AC source of the given amplitude."""
    return -session.vector(f"i({source})") / volts


def capacitance_matrix(session, omega):
    """Charge a side that each port draws as each port moves, from the last AC run: {(port, moved): farads}."""
    matrix = {}
    for drive in PORTS:
        for port in PORTS:
            drawn = -(session.vector(f"i(vl{drive}_{port}p)") - session.vector(f"i(vl{drive}_{port}n)"))
            matrix[(port, drive)] = float(np.imag(drawn[0])) / omega
    return matrix


def characterise(session, vf, vq):
    """Model parameters of the blocks at the given regulated supplies, in the blocks deck already loaded."""
    session.run(f"alter vvf dc={vf:.6g}")
    session.run(f"alter vvq dc={vq:.6g}")

    # large-signal curves of the unit and the buffer
    session.run(f"dc vdiff {-SWEEP_V:g} {SWEEP_V:g} 0.01")
    sweep = session.vector("diff").real
    unit_current = session.vector("unit_current").real
    buffer_out = (session.vector("buffer_p") - session.vector("buffer_n")).real
    held_current = (session.vector("i(vheldp)") - session.vector("i(vheldn)")).real
    gm_fit, g3 = measure.odd_terms(sweep, -unit_current, FIT_SPAN_V)
    go_fit, go3 = measure.odd_terms(sweep, held_current, FIT_SPAN_V)
    a1_fit, a3 = measure.odd_terms(sweep, buffer_out, FIT_SPAN_V)

    # small-signal gain, output conductance and common mode near DC
    session.run("ac lin 1 1e3 1e3")
    gm = -float(np.real(session.vector("unit_current")[0]))
    go = float(np.real(session.vector("i(vheldp)") - session.vector("i(vheldn)"))[0])
    a1 = float(np.real((session.vector("buffer_p") - session.vector("buffer_n"))[0]))
    gob = float(np.real(_current_into(session, "vbheldp") - _current_into(session, "vbheldn"))[0]) / 2
    ladder_gm = float(np.real(session.vector("i(vl1_2p)") - session.vector("i(vl1_2n)"))[0])
    session.run("op")
    vocm = float(session.vector("buffer_cm").real[0])

    # capacitances of the extracted ladder at the cutoff
    session.run(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
    omega = 2 * math.pi * CAP_HZ
    matrix = capacitance_matrix(session, omega)
    nodes = [matrix[(node, node)] for node in "123"]
    cbi = float(np.imag(session.vector("i(vbufferp)"))[0]) / 0.5 / omega
    cbo = float(np.imag(_current_into(session, "vbheldp") - _current_into(session, "vbheldn"))[0]) / 2 / omega

    # output current noise of a unit and of the buffer
    session.run(f"noise v(unit_current) vdiff {NOISE_SWEEP}")
    f, density = bench.last_noise_spectrum(session)
    sw, kf = measure.white_and_flicker(f, density)
    session.run(f"noise v(buffer_current) vdiff {NOISE_SWEEP}")
    f, density = bench.last_noise_spectrum(session)
    sbw, kbf = measure.white_and_flicker(f, density)

    for name, value in (("gm", gm), ("go", go), ("buffer gain", a1), ("buffer output conductance", gob)):
        if not math.isfinite(value):
            raise SimulationError(f"the {name} of the blocks is not finite")
    if gm <= 0 or a1 <= 0 or gob <= 0 or min(nodes) <= 0:
        raise measure.MeasureError(f"the blocks read gm {gm:.3g} S, buffer gain {a1:.3g}, buffer output "
                                   f"conductance {gob:.3g} S and node capacitance {min(nodes):.3g} F")
    bench.progress(f"blocks at vf {vf:.4f} V, vq {vq:.4f} V: gm {gm * 1e6:.1f} uS (fit {gm_fit * 1e6:.1f}), "
                   f"in the ladder {ladder_gm * 1e6:.1f} uS, go {go * 1e6:.2f} uS (fit {go_fit * 1e6:.2f}), buffer gain {a1:.3f} (fit {a1_fit:.3f}), nodes "
                   + ", ".join(f"{value * 1e15:.1f}" for value in nodes) + " fF")
    return Parameters(gm=gm, g3=g3, go=go, go3=go3, sw=sw, kf=kf, c1=nodes[0], c2=nodes[1], c3=nodes[2],
                      cin=matrix[("in", "in")], c1in=matrix[("1", "in")], cin1=matrix[("in", "1")],
                      c12=matrix[("1", "2")], c21=matrix[("2", "1")], c23=matrix[("2", "3")], c32=matrix[("3", "2")],
                      a1=a1, a3=a3, gob=gob, cbo=cbo, cbi=cbi, vocm=vocm, sbw=sbw, kbf=kbf)


def model_circuit(parameters, vcm):
    return f"""* model with the blocks' parameters
{parameters.card()}
ndut inp inn outp outn 0 {MODEL_NAME}

* input common mode at the macro's vcm
vvcm vcm 0 dc {vcm:.6g}
"""


class Model:
    """The Verilog-A model in the macro's testbench, in the session given."""

    def __init__(self, session, parameters, vcm, name="model", **stimulus):
        self.session = session
        path = bench.folder() / f"{name}_testbench.sp"
        path.write_text(bench.testbench(f"hogpass {name} testbench", circuit=model_circuit(parameters, vcm),
                                        **stimulus))
        session.load(path)
        self.parameters = parameters

    def set(self, parameters):
        # ngspice applies only part of a long altermod line to an OSDI model, so set one at a time
        for field in dataclasses.fields(parameters):
            self.session.run(f"altermod {MODEL_NAME} {field.name}={getattr(parameters, field.name):.8g}")
        self.parameters = parameters

    def response(self, command=bench.AC_SWEEP):
        self.session.run(command)
        f = self.session.vector("frequency").real
        return f, self.session.vector("outp") - self.session.vector("outn")
