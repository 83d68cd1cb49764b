from dataclasses import dataclass, fields

import numpy as np

from .model import Model

STATES = ("gate", "out", "mid", "fb", "mirror")  # deviations from rest at 2 mA
SWING = 2e-3                           # A, the load's span from rest


@dataclass(frozen=True)
class Figures:
    """Block figures at one corner, in SI units, each from a block run."""

    # error amplifier and compensation (kisal_core)
    amplifier_gm: float          # pair and mirror, settled current into the gate per volt of a 60 mV step
    mirror_share: float          # of that current, the part that comes through the mirror
    mirror_time_constant: float  # of the mirror's part, from the same step
    amplifier_conductance: float  # at the gate
    nulling_resistance: float    # Rz, gate to mid
    miller_capacitance: float    # Cc, mid to out
    core_gate_capacitance: float  # gate to ground, Cc branch aside
    core_out_capacitance: float  # out to ground, Cc branch aside
    core_fb_capacitance: float   # the pair's input at fb

    # error amplifier at the top of the swing (kisal_core with the sense current of 4 mA)
    amplifier_gm_high: float
    mirror_share_high: float
    mirror_time_constant_high: float
    amplifier_conductance_high: float

    # pass device at the corner's headroom (kisal_pass)
    pass_gm: float               # at rest
    pass_chord: float            # 2 mA over the gate's move from 2 to 4 mA
    pass_conductance: float      # gds at rest
    pass_gate_capacitance: float  # gate to source and bulk, with the gate wire
    pass_miller_capacitance: float  # gate to drain
    pass_drain_capacitance: float  # drain to bulk

    # divider (kisal_divider) and rail
    top_conductance: float       # out to fb
    bottom_conductance: float    # fb to ground
    lead_capacitance: float      # Cff, out to fb
    divider_fb_capacitance: float
    divider_out_capacitance: float
    rail_capacitance: float      # the 200 pF MIM

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, float) or not np.isfinite(value):
                raise ValueError(f"block figure {item.name} is not a finite number: {value!r}")
            if value < 0:
                raise ValueError(f"block figure {item.name} is negative: {value:.4g}")
        for name in ("mirror_share", "mirror_share_high"):
            if not getattr(self, name) <= 1:
                raise ValueError(f"block figure {name} is above 1: {getattr(self, name):.4g}")
        for name in ("amplifier_gm", "amplifier_gm_high", "nulling_resistance", "miller_capacitance", "pass_gm",
                     "pass_chord", "top_conductance", "bottom_conductance", "rail_capacitance"):
            if not getattr(self, name) > 0:
                raise ValueError(f"block figure {name} must be positive")
        if (self.mirror_time_constant > 0) != (self.mirror_time_constant_high > 0):
            raise ValueError("block figures mirror_time_constant and mirror_time_constant_high "
                             "must both be zero or both positive")

    @property
    def feedback_ratio(self) -> float:
        return self.top_conductance / (self.top_conductance + self.bottom_conductance)

    @property
    def pass_gm_slope(self) -> float:
        """d gm / d load, so that gm is pass_gm at rest and a settled 2 to 4 mA swing needs the chord."""
        return (self.pass_chord - self.pass_gm) / SWING

    # The boost raises the amplifier's tail with the load. Each of its conductances runs
    # linearly from its value at rest to its value at the top of the swing.

    @property
    def prompt_gm(self) -> float:
        """The part of the amplifier's gm that arrives with the pair's input."""
        return (1 - self.mirror_share) * self.amplifier_gm

    @property
    def late_gm(self) -> float:
        """The part that passes the mirror."""
        return self.mirror_share * self.amplifier_gm

    @property
    def prompt_gm_slope(self) -> float:
        return ((1 - self.mirror_share_high) * self.amplifier_gm_high - self.prompt_gm) / SWING

    @property
    def late_gm_slope(self) -> float:
        return (self.mirror_share_high * self.amplifier_gm_high - self.late_gm) / SWING

    @property
    def amplifier_conductance_slope(self) -> float:
        return (self.amplifier_conductance_high - self.amplifier_conductance) / SWING

    @property
    def mirror_capacitance(self) -> float:
        """The mirror state's capacitance, its time constant at rest times the amplifier's gm."""
        return self.mirror_time_constant * self.amplifier_gm

    @property
    def mirror_rate_slope(self) -> float:
        """d(mirror conductance) / d load, so that its rate 1/tau runs from rest to the top of the swing."""
        if self.mirror_time_constant == 0:
            return 0.0
        return self.mirror_capacitance * (1 / self.mirror_time_constant_high - 1 / self.mirror_time_constant) / SWING


def nodal(figures: Figures):
    """Capacitance C, conductance G, bilinear coupling M and load vector d of
    C dx/dt = -G x + M x w + d w, with w the load above rest.

    The mirror state is the pair's input as the mirror passes it on, one time constant late.
    It is scaled so that its capacitance is the time constant times the amplifier's gm.
    A conductance g + g' w that grows with the load enters G as g and M as -g'.
    """
    f = figures
    order = len(STATES)
    gate, out, mid, fb, mirror = range(order)
    C = np.zeros((order, order))
    G = np.zeros((order, order))
    M = np.zeros((order, order))
    d = np.zeros(order)

    def capacitor(a, b, value):
        C[a, a] += value
        if b is not None:
            C[b, b] += value
            C[a, b] -= value
            C[b, a] -= value

    def conductor(a, b, value):
        G[a, a] += value
        if b is not None:
            G[b, b] += value
            G[a, b] -= value
            G[b, a] -= value

    # CAPACITORS
    capacitor(gate, None, f.core_gate_capacitance + f.pass_gate_capacitance)
    capacitor(gate, out, f.pass_miller_capacitance)
    capacitor(mid, out, f.miller_capacitance)
    capacitor(out, None, f.rail_capacitance + f.pass_drain_capacitance + f.core_out_capacitance
              + f.divider_out_capacitance)
    capacitor(out, fb, f.lead_capacitance)
    capacitor(fb, None, f.core_fb_capacitance + f.divider_fb_capacitance)
    capacitor(mirror, None, f.mirror_capacitance)

    # RESISTORS AND OUTPUT CONDUCTANCES
    conductor(gate, mid, 1 / f.nulling_resistance)
    conductor(gate, None, f.amplifier_conductance)
    M[gate, gate] -= f.amplifier_conductance_slope
    conductor(out, None, f.pass_conductance)
    conductor(out, fb, f.top_conductance)
    conductor(fb, None, f.bottom_conductance)

    # TRANSCONDUCTANCES
    # a rising fb drives current into the gate, partly through the mirror, and a rising gate
    # takes current from out
    G[gate, fb] -= f.prompt_gm
    G[gate, mirror] -= f.late_gm
    G[mirror, mirror] += f.amplifier_gm
    G[mirror, fb] -= f.amplifier_gm
    G[out, gate] += f.pass_gm

    # BOOST AND PASS DEVICE WITH THE LOAD
    M[gate, fb] += f.prompt_gm_slope
    M[gate, mirror] += f.late_gm_slope
    M[mirror, mirror] -= f.mirror_rate_slope
    M[mirror, fb] += f.mirror_rate_slope
    M[out, gate] -= f.pass_gm_slope

    # LOAD
    d[out] = -1.0
    return C, G, M, d


def build(figures: Figures) -> Model:
    """dx/dt = A x + N x w + b w, v = c x, with x the node voltages of STATES and v the output.

    A node with no capacitance at all (fb without a lead capacitor) is solved from its
    neighbours and leaves the state. Its own row must not depend on the load, so that it
    stays a fixed combination of the kept nodes.
    """
    C, G, M, d = nodal(figures)
    kept = np.flatnonzero(np.diag(C) > 0)
    solved = np.flatnonzero(np.diag(C) == 0)
    if len(solved):
        if np.any(M[solved]) or np.any(d[solved]):
            raise ValueError("a node without capacitance carries the load or the bilinear term")
        following = np.linalg.solve(G[np.ix_(solved, solved)], G[np.ix_(solved, kept)])
        G = G[np.ix_(kept, kept)] - G[np.ix_(kept, solved)] @ following
        M = M[np.ix_(kept, kept)] - M[np.ix_(kept, solved)] @ following
        C, d = C[np.ix_(kept, kept)], d[kept]
    if not np.all(np.linalg.eigvalsh(C) > 0):
        raise ValueError("the capacitance matrix is not positive definite")
    inverse = np.linalg.inv(C)
    c = (kept == STATES.index("out")).astype(float)
    return Model(A=-inverse @ G, b=inverse @ d, c=c, N=inverse @ M)


def dc_gain(figures: Figures) -> float:
    """Loop gain at DC, amplifier into the gate times pass device into out times the divider."""
    f = figures
    amplifier = f.amplifier_gm / f.amplifier_conductance if f.amplifier_conductance > 0 else np.inf
    output = f.pass_gm / (f.pass_conductance + f.top_conductance * f.bottom_conductance
                                  / (f.top_conductance + f.bottom_conductance))
    return amplifier * output * f.feedback_ratio
