"""Command benches of hogpass."""
