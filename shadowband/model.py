from dataclasses import dataclass, replace
from itertools import combinations
from math import factorial

import numpy as np

from . import measure

K_BOLTZMANN = 1.380649e-23
UNITS = (1, 2, 4, 8)
CODES = range(4)
SWEEP = np.logspace(6, 8, 401)        # 1 to 100 MHz, 200 points a decade, as the ac bench
NOISE_BAND = np.logspace(6, np.log10(50e6), 681)   # 1 to 50 MHz, the noise row's band

# causes of f0's error
GROUPS = ("gm", "gain", "caps", "parasitics", "rout", "delay")


@dataclass(frozen=True)
class Ota:
    """One OTA: transconductance, output conductance, excess delay, pin capacitance."""
    gm: float                 # S
    go: float = 0.0           # S, output conductance
    tau: float = 0.0          # s, excess delay of the transconductance (phase / omega)
    cin: float = 0.0          # F, each input
    cout: float = 0.0         # F, output
    noise: float = 0.0        # A^2/Hz, output noise current density

    def y(self, s):
        return self.gm * np.exp(-s * self.tau)


@dataclass(frozen=True)
class Design:
    """Every parameter of the node equations, at one corner."""
    g1: Ota                   # integrator 1, node 2 into node 1
    g2: Ota                   # integrator 2, node 1 into node 2
    gx: Ota                   # the feedback's input into node 2 (k integrator cells)
    gd: Ota                   # damping: node 1 to VCM
    gin: Ota                  # input OTA into node 1
    gain: tuple               # G at codes 0 to 3
    c1_mim: float             # F, C1's MIM units
    c2_mim: float             # F, C2's MIM units
    c_load: float = 0.5e-12   # F, the next stage's capacitor (exact in every bench)
    c_gate: float = 0.0       # F, the next stage's input gate
    c1_wire: float = 0.0      # F, wiring on node 1: core extraction and routes between blocks
    c2_wire: float = 0.0      # F, wiring on node 2 itself
    cz_wire: float = 0.0      # F, wiring on C2's top plate, behind Rz
    c_units: float = 0.0      # F, the feedback units' inputs on node 1
    rz: float = 0.0           # Ohm
    vf_pole: float = np.inf   # Hz, R2 with the VF node's capacitance
    tau_u: float = 0.0        # s, the units' excess delay, beyond the VF pole
    vf_noise: tuple = (0.0, 0.0, 0.0, 0.0)   # V^2/Hz at VF against VCMR, codes 0 to 3
    r_source: float = 1e3     # Ohm, the input's source resistance
    temp: float = 27.0        # C

    # node capacitances
    def c1_parasitic(self):
        return (self.c_gate + self.c1_wire + self.c_units + self.g1.cout + self.g2.cin
                + self.gd.cout + self.gd.cin + self.gin.cout)

    def c1(self):
        return self.c1_mim + self.c_load + self.c1_parasitic()

    def cp2(self):
        return self.c2_wire + self.g2.cout + self.gx.cout + self.g1.cin

    def c2(self):
        return self.c2_mim + self.cz_wire

    # losses
    def go1(self):
        return self.g1.go + self.gd.go + self.gin.go

    def go2(self):
        return self.g2.go + self.gx.go

    def feedback(self, code, s):
        """G(s): the units' gain with the VF pole and their excess delay."""
        return self.gain[code] * np.exp(-s * self.tau_u) / (1 + s / (2 * np.pi * self.vf_pole))

    def admittance(self, code, s):
        """Y(s) of the node equations, shape (len(s), 2, 2).

        Node 1 holds C1 (its MIM, the next stage and every parasitic on it), the damping
        conductance and the output conductances; node 2 holds C2 behind Rz and its own
        capacitance Cp2. Each transconductance carries its excess delay, and the
        feedback its VF pole:

            [ sC1 + gd(s) + go1        g1(s)               ] [V1]   [gin(s)*VIN]
            [ -(g2(s) + gx(s)G(s))     sCp2 + go2 + Yc2(s) ] [V2] = [0         ]
            Yc2(s) = sC2 / (1 + s*Rz*C2)
        """
        s = np.asarray(s, dtype=complex)
        yc2 = s * self.c2() / (1 + s * self.rz * self.c2())
        y = np.empty(s.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = s * self.c1() + self.gd.y(s) + self.go1()
        y[..., 0, 1] = self.g1.y(s)
        y[..., 1, 0] = -(self.g2.y(s) + self.gx.y(s) * self.feedback(code, s))
        y[..., 1, 1] = s * self.cp2() + self.go2() + yc2
        return y


def response(design, code, freq=SWEEP):
    """V1/VIN at each frequency, read by the ac bench's own finder in bandpass()."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y = design.admittance(code, s)
    det = y[..., 0, 0] * y[..., 1, 1] - y[..., 0, 1] * y[..., 1, 0]
    return design.gin.y(s) * y[..., 1, 1] / det


def bandpass(design, code):
    """f0 (Hz), Q and peak gain (dB) at one code, by the ac bench's finder."""
    return measure.bandpass(SWEEP, response(design, code))


def noise_density(design, code, freq=NOISE_BAND):
    """Output noise density at VOUT (V^2/Hz) from each block, as a dict of arrays."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y = design.admittance(code, s)
    det = y[..., 0, 0] * y[..., 1, 1] - y[..., 0, 1] * y[..., 1, 0]
    z11 = y[..., 1, 1] / det          # V1 per current into node 1
    z12 = -y[..., 0, 1] / det         # V1 per current into node 2
    kt4 = 4 * K_BOLTZMANN * (design.temp + 273.15)
    gx = np.abs(design.gx.y(s)) ** 2
    gin = np.abs(design.gin.y(s)) ** 2
    return {
        "core": np.abs(z11) ** 2 * design.g1.noise + np.abs(z12) ** 2 * design.g2.noise,
        "damp": np.abs(z11) ** 2 * design.gd.noise,
        "summer": np.abs(z11) ** 2 * design.gin.noise + np.abs(z12) ** 2 * design.gx.noise,
        "feedback": np.abs(z12) ** 2 * gx * design.vf_noise[code],
        "source": np.abs(z11) ** 2 * gin * kt4 * design.r_source,
    }


def noise_rms(design, code, freq=NOISE_BAND):
    """Output noise (V rms) integrated over the band: the total and each block's share."""
    shares = {name: float(np.sqrt(np.trapezoid(value, freq)))
              for name, value in noise_density(design, code, freq).items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return total, shares


def predict(design):
    """f0 (Hz), Q, peak gain (dB) and output noise (V rms) at each code."""
    result = {}
    for code in CODES:
        found = bandpass(design, code)
        found["noise"] = noise_rms(design, code)[0]
        result[code] = found
    return result


# IDEAL DESIGN VALUES: architecture, sections 2 and 10

GX_COPIES = 3            # gx is this many integrator cells, so gx/g2 is a count
LOOP0 = 1.1              # L0 = G0*gx/g2 at code 0
CENTRE0 = 12.4e6         # Hz, f0 at code 0


def copies(ota, count):
    """`count` like cells in parallel: their currents and capacitances add."""
    return replace(ota, gm=ota.gm * count, go=ota.go * count, cin=ota.cin * count,
                   cout=ota.cout * count, noise=ota.noise * count)


def ideal():
    """The plan's nominal design: no parasitic, no loss, no delay, no Rz.

    C1 is three 15.5 um MIM units at 2 fF/um2 with the 0.5 pF next stage, C2 four such
    units; the integrator's gm puts f0 at code 0 on the plan's 12.4 MHz with
    L0 = G0*gx/g2 = 1.1 and gx three integrator cells.
    """
    c1_mim, c2_mim = 1.44e-12, 1.92e-12
    gain0 = LOOP0 / GX_COPIES
    gm = 2 * np.pi * CENTRE0 / np.sqrt(1 + LOOP0) * np.sqrt((c1_mim + 0.5e-12) * c2_mim)
    integrator = Ota(gm=gm)
    damping = Ota(gm=81e-6)
    return Design(g1=integrator, g2=integrator, gx=copies(integrator, GX_COPIES), gd=damping,
                  gin=damping, gain=tuple(gain0 * n for n in UNITS), c1_mim=c1_mim,
                  c2_mim=c2_mim)


def tuned(design, g_locked):
    """The design in TUNE = 1, from the gm that the loop locks the integrator cell to.

    The servo holds the replica's gm at K*fclk*Cs (Cs with its strays, K a ratio of like
    resistors) but for the loop's own terms: K as the sampled Cs sees it and the servo's
    offset p - n against 2*K*dV put the locked gm 3 to 7 % above K*fclk*Cs over the
    corners. So the model takes the locked gm itself, g_locked, as tune's bench reads it at
    the same corner on integrator cells whose tails sit on ITUNE's line:

        g1 = g2 = gx/count = g_locked

    since the integrators are the replica's own cell and, once the loop is handed over,
    share its tail line VBN. gd and gin ride on the same VBN and are taken to follow by
    the same ratio, and each output conductance to scale with its gm; G, the capacitors,
    the pin capacitances and the delays keep their values."""
    ratio = g_locked / design.g1.gm

    def scaled(ota):
        return replace(ota, gm=ota.gm * ratio, go=ota.go * ratio)

    return replace(design, g1=scaled(design.g1), g2=scaled(design.g2), gx=scaled(design.gx),
                   gd=scaled(design.gd), gin=scaled(design.gin))


def ideal_f0(code, g, c1, c2, gain0, count=GX_COPIES):
    """f0 = sqrt(g1*(g2 + G*gx)/(C1*C2))/(2*pi), with g1 = g2 = g and gx = count*g."""
    return np.sqrt(g * g * (1 + count * gain0 * UNITS[code]) / (c1 * c2)) / (2 * np.pi)


def _ota_mix(ideal_ota, actual_ota, moved):
    return Ota(
        gm=(actual_ota if "gm" in moved else ideal_ota).gm,
        go=(actual_ota if "rout" in moved else ideal_ota).go,
        tau=(actual_ota if "delay" in moved else ideal_ota).tau,
        cin=(actual_ota if "parasitics" in moved else ideal_ota).cin,
        cout=(actual_ota if "parasitics" in moved else ideal_ota).cout,
        noise=actual_ota.noise,
    )


def mix(base, actual, moved):
    """The design with the groups in `moved` at their measured values, the rest ideal."""
    moved = set(moved)
    unknown = moved - set(GROUPS)
    if unknown:
        raise KeyError(f"unknown groups {sorted(unknown)}")

    def pick(group, name):
        return getattr(actual if group in moved else base, name)

    return replace(
        base,
        g1=_ota_mix(base.g1, actual.g1, moved),
        g2=_ota_mix(base.g2, actual.g2, moved),
        gx=_ota_mix(base.gx, actual.gx, moved),
        gd=_ota_mix(base.gd, actual.gd, moved),
        gin=_ota_mix(base.gin, actual.gin, moved),
        gain=pick("gain", "gain"),
        c1_mim=pick("caps", "c1_mim"),
        c2_mim=pick("caps", "c2_mim"),
        c_load=actual.c_load,
        c_gate=pick("parasitics", "c_gate"),
        c1_wire=pick("parasitics", "c1_wire"),
        c2_wire=pick("parasitics", "c2_wire"),
        cz_wire=pick("parasitics", "cz_wire"),
        c_units=pick("parasitics", "c_units"),
        rz=pick("delay", "rz"),
        vf_pole=pick("delay", "vf_pole"),
        tau_u=pick("delay", "tau_u"),
        vf_noise=actual.vf_noise,
        r_source=actual.r_source,
        temp=actual.temp,
    )


def error_shares(actual, code, base=None):
    """Error of f0 against the ideal design (% of the ideal f0) and each group's share.

    Each group of GROUPS moves from its ideal to its measured value, and its share is
    its mean step in f0 over every order in which the groups can move (the Shapley
    value). The shares add up to the total, and a group that alone differs from the
    ideal takes all of it. Returns (total, {group: share}).
    """
    base = ideal() if base is None else base
    reference = bandpass(base, code)["f0"]
    n = len(GROUPS)
    cache = {}

    def error(subset):
        key = frozenset(subset)
        if key not in cache:
            cache[key] = 100 * (bandpass(mix(base, actual, key), code)["f0"] / reference - 1)
        return cache[key]

    shares = {}
    for group in GROUPS:
        others = [other for other in GROUPS if other != group]
        share = 0.0
        for size in range(n):
            weight = factorial(size) * factorial(n - size - 1) / factorial(n)
            for subset in combinations(others, size):
                share += weight * (error(subset + (group,)) - error(subset))
        shares[group] = share
    return error(GROUPS), shares
