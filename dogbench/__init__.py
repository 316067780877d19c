"""Bench plumbing shared by the command benches: corner settings and ngspice runs."""


class BenchError(Exception):
    pass
