# ==============================================================================
# niscal_model.py  Gain, match, noise and calibration model of NISCAL
# ==============================================================================
# The equations are those of K. Jayaraman, "A Self-Calibrated, Reconfigurable
# RF LNA", M.S. thesis, Oregon State University, 2009: Section 3.5.2 (equations
# 3.12 to 3.16) for the shunt varactor at the gate, equations 3.19 to 3.21 for
# the noise figure, Section 3.6 (equations 3.22 to 3.27) for the gain to the
# load and Section 3.7 for the tracking loop. The thesis gives closed forms for
# lossless coils. Here every element keeps its loss, and the network is solved
# on its five nodes as a complex admittance matrix.

import math
import re
from dataclasses import dataclass, replace

import numpy as np

from model.search import CODES, SHARE, search, with_offset

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

F_TONE      = 2.44e9                          # Hz, calibration tone and gain
BAND        = np.linspace(2.40e9, 2.48e9, 9)  # Hz, S11 band
R_SOURCE    = 50.0                            # ohm
T_SOURCE    = 290.0                           # K, noise figure reference
K_BOLTZMANN = 1.380649e-23                    # J/K
Q_COIL      = 10.0                            # Lg, Ls and Ld at F_TONE
R_MIXER     = 2e3                             # ohm, mixer load, noiseless
C_MIXER     = 200e-15                         # F
TONE_DBM    = -30.0                           # available power of the tone

# Limits of the specification that a yield draw must meet
S11_MAX_DB      = -10.0
GAIN_MIN_DB     = 13.0
NF_MAX_DB       = 4.0
CAL_LOSS_MAX_DB = 0.5

OMEGA_TONE = 2 * math.pi * F_TONE

# node order of the network
RFIN, IN, GATE, SRC, OUT = range(5)


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Element equations
# ------------------------------------------------------------------------------

def coil_impedance(inductance, omega):
    """Z = wL/Q + jwL, with the series resistance fixed at the tone (ohm)."""
    return OMEGA_TONE * inductance / Q_COIL + 1j * omega * inductance


def series_rc_admittance(resistance, capacitance, omega):
    """Y = 1 / (R + 1/(jwC)) (S)."""
    return 1 / (resistance + 1 / (1j * omega * capacitance))


def series_rc(admittance, omega):
    """Series R (ohm) and C (F) of a capacitive admittance measured at omega."""
    admittance = complex(admittance)
    if admittance.imag <= 0:
        raise ModelError(f"admittance {admittance} S is not capacitive")
    impedance = 1 / admittance
    return impedance.real, -1 / (omega * impedance.imag)


def spice_number(text):
    """Value of a SPICE number with its scale suffix (8n, 2.0n, 20f, 1meg)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


# ------------------------------------------------------------------------------
# Coils and wiring of the top
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Coils:
    lg:       float   # H, input coil
    ls:       float   # H, source degeneration
    ld:       float   # H, output tank
    c_wiring: float   # F, estimated wire load at out


def coils_from_circuit(text):
    """Coil values and the out wire load as written in circuits/niscal.sp."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    def find(pattern, what):
        for line in lines:
            match = re.search(pattern, line, re.IGNORECASE)
            if match:
                return spice_number(match.group(1))
        raise ModelError(f"circuit has no {what}")

    return Coils(
        lg=find(r"^\.subckt\s+niscal\s.*\blg=(\S+)", "default Lg on the niscal subcircuit"),
        ls=find(r"^XLs\s.*\bind=(\S+)", "XLs ind="),
        ld=find(r"^XLd\s.*\bind=(\S+)", "XLd ind="),
        c_wiring=find(r"^Cw_out\s+out\s+\S+\s+(\S+)", "Cw_out"),
    )


# ------------------------------------------------------------------------------
# LNA: C_dc, M1 with its cascode, R_L
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lna:
    c_dc:      float     # F, coupling capacitor
    r_dc:      float     # ohm, its series loss
    c_in:      float     # F, input node to ground
    g_in:      float     # S
    c_gs:      float     # F, M1 gate to source
    r_g:       float     # ohm, gate resistance in series with Cgs
    c_gd:      float     # F, gate to ground: Cgd times the cascode's Miller factor, wiring
    g_gate:    float     # S, gate to ground: R_b and gate loss
    gm:        complex   # S, channel current into the source per gate volt
    gm_source: complex   # S, channel current per source volt (gm + gmb + gds)
    alpha:     complex   # cascode current gain, out over channel
    c_src:     float     # F, source node to ground
    g_src:     float     # S
    c_out:     float     # F, out node to ground
    r_out:     float     # ohm, out node to ground: R_L and the cascode
    c_go:      float     # F, out back to the gate: M1's Cgd through the cascode, wiring
    g_go:      float     # S
    c_so:      float     # F, out back to the source through the cascode
    g_so:      float     # S
    noise_out: float     # A^2/Hz, current noise into out with every port shorted

    def admittance(self, omega):
        """Port admittance of the element model, ports in, gate, src, out (S)."""
        y_dc = series_rc_admittance(self.r_dc, self.c_dc, omega)
        y_gs = series_rc_admittance(self.r_g, self.c_gs, omega)
        y_in = self.g_in + 1j * omega * self.c_in
        y_gate = self.g_gate + 1j * omega * self.c_gd
        y_src = self.g_src + 1j * omega * self.c_src
        y_out = 1 / self.r_out + 1j * omega * self.c_out
        y_go = self.g_go + 1j * omega * self.c_go
        y_so = self.g_so + 1j * omega * self.c_so
        return np.array([
            [y_dc + y_in, -y_dc, 0, 0],
            [-y_dc, y_dc + y_gate + y_gs, -y_gs, -y_go],
            [0, -y_gs - self.gm, y_gs + y_src + self.gm_source, -y_so],
            [0, self.alpha * self.gm, -self.alpha * self.gm_source, y_out],
        ], dtype=complex)


# Largest port admittance that the element model leaves out (the input's
# coupling to src and out, and theirs back to it), over |gm|.
FIT_RESIDUAL_MAX = 0.02


def fit_lna(y, noise_out, omega=OMEGA_TONE):
    """Element values from the measured port admittance (ports in, gate, src, out)."""
    y = np.asarray(y, dtype=complex)
    if y.shape != (4, 4) or not np.all(np.isfinite(y)):
        raise ModelError("the LNA needs a finite 4 x 4 port admittance")
    if not (math.isfinite(noise_out) and noise_out > 0):
        raise ModelError(f"drain noise {noise_out} A^2/Hz is not a positive number")

    y_dc = -(y[0, 1] + y[1, 0]) / 2
    y_gs = -y[1, 2]
    gm = -(y[2, 1] + y_gs)
    alpha = y[3, 1] / gm
    gm_source = -y[3, 2] / alpha
    y_in = y[0, 0] - y_dc
    y_gate = y[1, 1] - y_dc - y_gs
    y_src = y[2, 2] - y_gs - gm_source
    y_out = y[3, 3]
    y_go = -y[1, 3]
    y_so = -y[2, 3]
    if abs(gm) <= 0 or y_out.real <= 0:
        raise ModelError("the LNA has no transconductance or no output load")

    r_dc, c_dc = series_rc(y_dc, omega)
    r_g, c_gs = series_rc(y_gs, omega)
    lna = Lna(
        c_dc=c_dc, r_dc=r_dc,
        c_in=y_in.imag / omega, g_in=y_in.real,
        c_gs=c_gs, r_g=r_g,
        c_gd=y_gate.imag / omega, g_gate=y_gate.real,
        gm=complex(gm), gm_source=complex(gm_source), alpha=complex(alpha),
        c_src=y_src.imag / omega, g_src=y_src.real,
        c_out=y_out.imag / omega, r_out=1 / y_out.real,
        c_go=y_go.imag / omega, g_go=y_go.real,
        c_so=y_so.imag / omega, g_so=y_so.real,
        noise_out=float(noise_out),
    )
    residual = np.max(np.abs(lna.admittance(omega) - y)) / abs(gm)
    if residual > FIT_RESIDUAL_MAX:
        raise ModelError(f"the element model misses the measured admittance by {residual:.3f} of gm")
    return lna


# ------------------------------------------------------------------------------
# Varactor through C_c, per code
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Varactor:
    capacitance: np.ndarray   # F, series C at each code, C_c included
    resistance:  np.ndarray   # ohm, series loss at each code

    def admittance(self, code, omega):
        return series_rc_admittance(self.resistance[code], self.capacitance[code], omega)

    def quality(self, code):
        return 1 / (OMEGA_TONE * self.resistance[code] * self.capacitance[code])


def fit_varactor(admittances, omega=OMEGA_TONE):
    """Series R and C of the gate-port admittance at each of the 32 codes."""
    admittances = np.asarray(admittances, dtype=complex)
    if admittances.shape != (CODES,) or not np.all(np.isfinite(admittances)):
        raise ModelError(f"the varactor needs {CODES} finite admittances")
    pairs = [series_rc(value, omega) for value in admittances]
    resistance = np.array([pair[0] for pair in pairs])
    capacitance = np.array([pair[1] for pair in pairs])
    if np.any(resistance <= 0):
        raise ModelError("the varactor shows a negative loss")
    return Varactor(capacitance, resistance)


# ------------------------------------------------------------------------------
# Detector and comparator
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Detector:
    amplitude: np.ndarray   # V, tone amplitude at out
    level:     np.ndarray   # V, held level

    def __post_init__(self):
        if len(self.amplitude) < 2 or len(self.amplitude) != len(self.level):
            raise ModelError("the detector needs two or more amplitudes with a level each")
        if not (np.all(np.isfinite(self.amplitude)) and np.all(np.isfinite(self.level))):
            raise ModelError("the detector's levels are not finite")
        if np.any(np.diff(self.amplitude) <= 0) or np.any(np.diff(self.level) <= 0):
            raise ModelError("the detector's level must rise with the amplitude")

    def hold(self, amplitude):
        """Held level at an amplitude inside the measured range (V)."""
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude < self.amplitude[0]) or np.any(amplitude > self.amplitude[-1]):
            raise ModelError(f"amplitude outside the detector's measured range "
                             f"{self.amplitude[0]:.3f} to {self.amplitude[-1]:.3f} V")
        return np.interp(amplitude, self.amplitude, self.level)

    def slope(self, amplitude):
        """Local gain of the detector, held volts per tone volt."""
        return float(np.interp(amplitude, self.amplitude[1:] / 2 + self.amplitude[:-1] / 2,
                               np.diff(self.level) / np.diff(self.amplitude)))


def offset_comparator(offset, share=SHARE):
    """Strobe output of a comparator whose offset (V) adds to its negative input."""
    return with_offset(offset, share)


def tone_emf_amplitude(power_dbm=TONE_DBM, resistance=R_SOURCE):
    """Peak EMF that delivers power_dbm into a matched load (V)."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    lna:         Lna
    varactor:    Varactor
    detector:    Detector
    coils:       Coils
    temperature: float      # K, circuit temperature

    def matrix(self, code, omega, source=True):
        """Nodal admittance of rfin, in, gate, src and out (S).

        The gate node carries the shunt varactor of Section 3.5.2 (equations
        3.12 to 3.15), the source node Ls, and out the tank of Section 3.6
        (equation 3.24 with Z_load = Ld || R_L || mixer).
        """
        network = np.zeros((5, 5), dtype=complex)
        y_lg = 1 / coil_impedance(self.coils.lg, omega)
        network[RFIN, RFIN] += y_lg
        network[IN, IN] += y_lg
        network[RFIN, IN] -= y_lg
        network[IN, RFIN] -= y_lg
        network[IN:, IN:] += self.lna.admittance(omega)
        network[GATE, GATE] += self.varactor.admittance(code, omega)
        network[SRC, SRC] += 1 / coil_impedance(self.coils.ls, omega)
        network[OUT, OUT] += (1 / coil_impedance(self.coils.ld, omega) + 1 / R_MIXER
                              + 1j * omega * (C_MIXER + self.coils.c_wiring))
        if source:
            network[RFIN, RFIN] += 1 / R_SOURCE
        return network

    def gain(self, code, frequency=F_TONE):
        """v(out)/EMF, complex (equation 3.24 with the network's own vgs/vin)."""
        network = self.matrix(code, 2 * math.pi * frequency)
        drive = np.zeros(5, dtype=complex)
        drive[RFIN] = 1 / R_SOURCE
        return np.linalg.solve(network, drive)[OUT]

    def gain_db(self, code, frequency=F_TONE):
        return 20 * math.log10(abs(self.gain(code, frequency)))

    def input_impedance(self, code, frequency):
        network = self.matrix(code, 2 * math.pi * frequency, source=False)
        drive = np.zeros(5, dtype=complex)
        drive[RFIN] = 1
        return np.linalg.solve(network, drive)[RFIN]

    def s11_db(self, code, frequency):
        impedance = self.input_impedance(code, frequency)
        return 20 * math.log10(abs((impedance - R_SOURCE) / (impedance + R_SOURCE)))

    def s11_max_db(self, code):
        """Worst S11 over 2.40 to 2.48 GHz (dB)."""
        return max(self.s11_db(code, frequency) for frequency in BAND)

    def noise_figure_db(self, code):
        """Noise figure at the tone against a 290 K source (dB).

        Equation 3.19 gives the same sum for a lossless network. Here each
        source is carried to out through the solved network: the source
        resistor, the series loss of Lg, C_dc, the varactor, Ls and Ld, the
        gate's shunt conductance, the out node's own conductance, and M1's
        channel noise. The channel noise is what the block run measured at
        out with its ports shorted, less the out node's thermal part, and it
        flows from out to src, so Ls feeds it back. M1's gate resistance is
        heard only through it.
        """
        omega = OMEGA_TONE
        impedance = np.linalg.inv(self.matrix(code, omega))
        thermal = 4 * K_BOLTZMANN * self.temperature

        def to_out(node):
            return impedance[OUT, node] if node is not None else 0

        def series(resistance, admittance, node_a, node_b):
            transfer = admittance * (to_out(node_b) - to_out(node_a))
            return thermal * resistance * abs(transfer) ** 2

        source = 4 * K_BOLTZMANN * T_SOURCE / R_SOURCE * abs(to_out(RFIN)) ** 2
        lna = self.lna
        load = thermal / lna.r_out
        if lna.noise_out < load:
            raise ModelError("the measured noise at out is below R_L's own")
        channel = (lna.noise_out - load) / abs(lna.alpha) ** 2
        added = [
            series(OMEGA_TONE * self.coils.lg / Q_COIL, 1 / coil_impedance(self.coils.lg, omega), RFIN, IN),
            series(lna.r_dc, series_rc_admittance(lna.r_dc, lna.c_dc, omega), IN, GATE),
            series(self.varactor.resistance[code], self.varactor.admittance(code, omega), GATE, None),
            series(OMEGA_TONE * self.coils.ls / Q_COIL, 1 / coil_impedance(self.coils.ls, omega), SRC, None),
            series(OMEGA_TONE * self.coils.ld / Q_COIL, 1 / coil_impedance(self.coils.ld, omega), OUT, None),
            thermal * max(lna.g_gate, 0) * abs(to_out(GATE)) ** 2,
            thermal * max(lna.g_in, 0) * abs(to_out(IN)) ** 2,
            load * abs(to_out(OUT)) ** 2,
            channel * abs(to_out(SRC) - lna.alpha * to_out(OUT)) ** 2,
        ]
        return 10 * math.log10(1 + sum(added) / source)

    # --------------------------------------------------------------------------
    # Calibration (Section 3.7, with the peak search and the landing)
    # --------------------------------------------------------------------------

    def sweep(self):
        """Gain (dB), worst S11 (dB) and NF (dB) at every code."""
        gain = np.array([self.gain_db(code) for code in range(CODES)])
        s11 = np.array([self.s11_max_db(code) for code in range(CODES)])
        noise = np.array([self.noise_figure_db(code) for code in range(CODES)])
        return gain, s11, noise

    def detector_levels(self, gain_db, tone_dbm=TONE_DBM):
        amplitude = tone_emf_amplitude(tone_dbm) * 10 ** (np.asarray(gain_db) / 20)
        return self.detector.hold(amplitude)

    def calibrate(self, gain_db, offset=0.0):
        """Search result on the gain through the detector, with a comparator offset (V).

        Each pair is strobed straight and crossed. The landing's reference is
        the peak's gain less the attenuator's step, held by the same detector.
        """
        return search(gain_db, offset_comparator(offset),
                      detector=lambda gain: float(self.detector_levels(gain)))

    def with_coils(self, **scales):
        """Copy of the model with coils scaled, e.g. with_coils(ls=1.2)."""
        values = {name: getattr(self.coils, name) * factor for name, factor in scales.items()}
        return replace(self, coils=replace(self.coils, **values))


# ------------------------------------------------------------------------------
# Outcome of one calibration, and yield
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outcome:
    code:     int
    gain_db:  float
    s11_db:   float
    nf_db:    float
    loss_db:  float

    @property
    def passes(self):
        return (self.s11_db <= S11_MAX_DB and self.gain_db >= GAIN_MIN_DB
                and self.nf_db <= NF_MAX_DB and self.loss_db <= CAL_LOSS_MAX_DB)


def outcome(sweep, code):
    gain, s11, noise = sweep
    return Outcome(code, float(gain[code]), float(s11[code]), float(noise[code]),
                   float(np.max(gain) - gain[code]))


def offset_draws(offsets, count, seed):
    """Comparator offsets (V) drawn from the mean and sigma of the seed runs."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ModelError("the comparator needs two or more finite offsets")
    generator = np.random.default_rng(seed)
    return generator.normal(np.mean(offsets), np.std(offsets, ddof=1), count)


def yield_outcomes(model, offsets, sweep=None):
    """Outcome of the model's calibration for each comparator offset."""
    sweep = model.sweep() if sweep is None else sweep
    return [outcome(sweep, model.calibrate(sweep[0], offset).code) for offset in offsets]


def yield_percent(outcomes):
    if not outcomes:
        raise ModelError("no draws")
    return 100.0 * sum(item.passes for item in outcomes) / len(outcomes)


def worst_difference(first, second):
    """Largest |first - second| over two equal-length sequences."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ModelError("the two sequences differ in length or are empty")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("a sequence holds non-finite values")
    return float(np.max(np.abs(first - second)))
