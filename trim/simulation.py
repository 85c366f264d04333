"""Tester backed by a transient simulation of the core."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice_session import NgspiceSession
from .procedure import CMP_CODES, TDC_CODES

# Names that signoff and the project define for decks run outside it
SUBSTITUTED = ("ROOT", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@dataclass
class SimulationConfig:
    deck: str
    tran: str
    sample_time: float
    vdd: float = 1.2
    vcm: float = 0.6
    input_sources: list = field(default_factory=lambda: ["vinp", "vinn"])
    cmp_trim_sources: list = field(default_factory=lambda: [f"vtrim_cmp{k}" for k in range(6)])
    tdc_trim_sources: list = field(default_factory=lambda: [f"vtrim_tdc{k}" for k in range(4)])
    sign_node: str = "dec"
    tdc_nodes: list = field(default_factory=lambda: [f"t{k}" for k in range(1, 9)])
    setup: list = field(default_factory=list)

    @classmethod
    def load(cls, path):
        with open(path, "rb") as handle:
            return cls(**tomllib.load(handle))


class SimulationTester:
    """Drives the input and trim sources of one deck and reads DEC and T at one instant.

    The devices of a transient simulation make no noise, so one decision is one probe.
    """

    noise_free = True

    def __init__(self, config, root=None, log=None):
        self.config = config
        text = Path(config.deck).read_text()
        values = {name: os.environ.get(name, "") for name in SUBSTITUTED}
        if root is not None:
            values["ROOT"] = str(root)
        for name, value in values.items():
            if value:
                text = text.replace(f"${name}", value)
        self.session = NgspiceSession(text, config.tran, log=log, setup=config.setup)
        self.state = {}

    def _set(self, source, value):
        if self.state.get(source) != value:
            self.session.alter(source, value)
            self.state[source] = value

    def set_condition(self, vdd, temp, supply_source="vdd"):
        """Move the simulated die to another supply and temperature, keeping its mismatch."""
        self.session._command(f"option temp={temp!r}")
        self.session.alter(supply_source, vdd)
        self.config.vdd = vdd
        self.state = {}

    def decide(self, vin_diff_volts, trim_cmp, trim_tdc):
        config = self.config
        if trim_cmp not in CMP_CODES or trim_tdc not in TDC_CODES:
            raise ValueError(f"trim codes {trim_cmp}, {trim_tdc} out of range")

        # Apply the input around the common mode and the trim bits at the supply
        positive, negative = config.input_sources
        self._set(positive, config.vcm + vin_diff_volts / 2)
        self._set(negative, config.vcm - vin_diff_volts / 2)
        cmp_bits = trim_cmp & 0x3F
        for bit, source in enumerate(config.cmp_trim_sources):
            self._set(source, config.vdd if cmp_bits >> bit & 1 else 0.0)
        for bit, source in enumerate(config.tdc_trim_sources):
            self._set(source, config.vdd if trim_tdc >> bit & 1 else 0.0)

        # Read the decision and the thermometer's run of ones from T1
        self.session.run()
        half = config.vdd / 2
        sign = 1 if self.session.value(config.sign_node, config.sample_time) > half else 0
        code = 0
        for node in config.tdc_nodes:
            if self.session.value(node, config.sample_time) <= half:
                break
            code += 1
        return sign, code
