"""Model of the four-path mixer: kernel, four-phase combining, image rejection and noise folding.

The method and symbols are those of "Unified Frequency-Domain Analysis of Switched-Series-RC Passive
Mixers and Samplers" (IEEE Transactions on Circuits and Systems I, 2010). Its equations were lost from
the text that the project reads, so the ones used here are derived again by the method that the text
describes, and each function names the section that it follows.

Symbols (Sections II, III-A and V):
    f_s    switching frequency (the LO), T = 1/f_s
    D      duty cycle of a path's conduction window
    R      series resistance of the kernel's loop, R = R_s + R_sw (Section III-A)
    C      the path's capacitance
    n      harmonic index: H_n(f) carries an input at f - n*f_s to the output at f (Section II)

A downconversion of an RF tone above the LO to +f_IF on I + jQ uses n = -1.
"""

import math
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0 = 290.0                 # reference temperature of the noise figure, K
HARMONICS = 4000           # |n| up to this many in the noise sums; the tail beyond is below 0.05% of 1/D


class ModelError(ValueError):
    pass


def _phi(x):
    """(exp(x) - 1) / x, with its limit 1 at x = 0."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-8
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x / 2, np.expm1(safe) / safe)


def kernel_htf(n, f, fs, D, R, C):
    """Exact HTF H_n(f) of the single-ended switched-series-RC kernel (Section V-B and Appendix B).

    The switch conducts for 0 <= t < D*T of every period and the capacitor holds for the rest.
    For an input phasor exp(j*w*t), w = 2*pi*(f - n*fs), during the track interval the capacitor
    voltage is the input through the RC low-pass, L(w) = a/(a + j*w) with a = 1/(R*C), plus a
    transient that decays from the value V0 left at the switching moment:

        v(t) = L(w)*exp(j*w*t) + (V0 - L(w))*exp(-a*t)           0 <= t < D*T
        v(t) = v(D*T)                                            D*T <= t < T

    In steady state the value at the next switching moment is V0*exp(j*w*T), which is the difference
    equation of Appendix B; its solution is

        V0 = a*(exp(j*w*D*T) - exp(-a*D*T)) / ((a + j*w)*(exp(j*w*T) - exp(-a*D*T)))

    H_n(f) is the n-th Fourier coefficient of v(t)*exp(-j*w*t) over one period, with w_o = 2*pi*f:

        H_n = D*[L*S_n + (V0 - L)*phi(-(a + j*w_o)*D*T)] + (1 - D)*V0*phi(j*w_o*(1 - D)*T)

    where S_n = phi(-j*2*pi*n*D) = exp(-j*pi*n*D)*sinc(n*D) and phi(x) = (exp(x) - 1)/x. The first
    term is the track interval, the second the hold interval (the zero-order hold of Fig. 9).
    """
    _check_kernel(fs, D, R, C)
    n = np.asarray(n, dtype=float)
    f = np.asarray(f, dtype=float)
    T = 1.0 / fs
    a = 1.0 / (R * C)
    w = 2 * np.pi * (f - n * fs)
    wo = 2 * np.pi * f
    L = a / (a + 1j * w)
    V0 = a * (np.exp(1j * w * D * T) - np.exp(-a * D * T)) / ((a + 1j * w) * (np.exp(1j * w * T) - np.exp(-a * D * T)))
    S = _phi(-2j * np.pi * n * D)
    track = D * (L * S + (V0 - L) * _phi(-(a + 1j * wo) * D * T))
    hold = (1 - D) * V0 * _phi(1j * wo * (1 - D) * T)
    return track + hold


def mixing_htf(n, f, D, R, C):
    """The mixing-region HTF (Section VI-B-1), for R*C much longer than the window D*T:

        H_n(f) = exp(-j*pi*n*D) * sinc(n*D) / (1 + j*2*pi*f*R*C/D)

    a sinc over the frequency shift and a low-pass over the output frequency, with the pole at
    D/(2*pi*R*C) because the capacitor is charged through R for a fraction D of the time.
    """
    n = np.asarray(n, dtype=float)
    return np.exp(-1j * np.pi * n * D) * np.sinc(n * D) / (1 + 2j * np.pi * np.asarray(f) * R * C / D)


def _check_kernel(fs, D, R, C):
    for name, value in (("fs", fs), ("D", D), ("R", R), ("C", C)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"kernel parameter {name} is not a finite number: {value!r}")
    if not 0 < D <= 1:
        raise ModelError(f"duty cycle D = {D} is outside (0, 1]")
    if fs <= 0 or R <= 0 or C <= 0:
        raise ModelError(f"kernel needs positive fs, R and C (fs={fs}, R={R}, C={C})")


@dataclass
class Path:
    """One path of the core as the block simulations give it."""
    D: float             # conduction duty, conductance-weighted, with the source resistance in series
    start: float         # start of the conduction window in s, against path 0's ideal start
    R_sw: float          # switch on-resistance, ohm
    C: float             # capacitance of the path's baseband node, F
    e_sw2: float         # switch noise, V^2/Hz, a voltage in series with the switch (from .noise)

    def check(self, k):
        for name in ("D", "start", "R_sw", "C", "e_sw2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"path {k}: {name} is not a finite number: {value!r}")
        if not 0 < self.D <= 0.5:
            raise ModelError(f"path {k}: duty {self.D} is outside (0, 0.5]")
        if self.R_sw < 0 or self.C <= 0 or self.e_sw2 < 0:
            raise ModelError(f"path {k}: negative switch resistance or noise, or no capacitance")


@dataclass
class Buffer:
    """A baseband buffer: complex voltage gain and differential input noise at the IF."""
    gain: complex        # output over differential input
    v_b2: float          # input-referred differential noise, V^2/Hz

    def check(self, name):
        if not (isinstance(self.gain, (int, float, complex)) and np.isfinite(self.gain) and self.gain != 0):
            raise ModelError(f"buffer {name}: gain is not a finite non-zero number: {self.gain!r}")
        if not (isinstance(self.v_b2, (int, float)) and math.isfinite(self.v_b2) and self.v_b2 >= 0):
            raise ModelError(f"buffer {name}: input noise is not a finite non-negative number: {self.v_b2!r}")


@dataclass
class Mixer:
    """Four paths in the order of their windows, I = A_I*(B0 - B2) and Q = A_Q*(B3 - B1)."""
    f_lo: float
    R_s: float
    paths: list
    buf_i: Buffer
    buf_q: Buffer
    harmonics: int = field(default=HARMONICS)

    def check(self):
        if not (isinstance(self.f_lo, (int, float)) and math.isfinite(self.f_lo) and self.f_lo > 0):
            raise ModelError(f"LO frequency is not a positive number: {self.f_lo!r}")
        if not (isinstance(self.R_s, (int, float)) and math.isfinite(self.R_s) and self.R_s > 0):
            raise ModelError(f"source resistance is not a positive number: {self.R_s!r}")
        if len(self.paths) != 4:
            raise ModelError(f"the mixer has four paths, got {len(self.paths)}")
        for k, path in enumerate(self.paths):
            path.check(k)
        self.buf_i.check("I")
        self.buf_q.check("Q")

    def path_htf(self, k, n, f):
        """HTF of path k (Section IV-A): the kernel's, with the phase that its window's delay gives.

        Delaying the switching moments by t_k multiplies H_n by exp(-j*2*pi*n*f_s*t_k); the four
        windows start at t_k = k*T/4 plus each path's timing error.
        """
        p = self.paths[k]
        H = kernel_htf(n, f, self.f_lo, p.D, self.R_s + p.R_sw, p.C)
        return H * np.exp(-2j * np.pi * np.asarray(n, dtype=float) * self.f_lo * p.start)

    def outputs(self, n, f):
        """HTFs of the I and Q outputs (Section IV-A, eq. of the summed paths): I = A_I*(B0 - B2), Q = A_Q*(B3 - B1)."""
        H = [self.path_htf(k, n, f) for k in range(4)]
        return self.buf_i.gain * (H[0] - H[2]), self.buf_q.gain * (H[3] - H[1]), H

    def gain_db(self, f_if):
        """Conversion gain, source open-circuit voltage to differential I, for RF = LO + f_IF."""
        self.check()
        y_i, _, _ = self.outputs(-1, f_if)
        return 20 * math.log10(abs(complex(y_i)))

    def irr_db(self, f_if):
        """Image rejection on I + jQ for a tone at LO + f_IF.

        With a and b the complex IF amplitudes of I and Q, the +f_IF component of I + jQ is a + j*b
        and the -f_IF component is conj(a - j*b), so IRR = |a + j*b|^2 / |a - j*b|^2.
        """
        self.check()
        y_i, y_q, _ = self.outputs(-1, f_if)
        a, b = complex(y_i), complex(y_q)
        wanted, image = abs(a + 1j * b), abs(a - 1j * b)
        if wanted == 0:
            raise ModelError("no wanted sideband on I + jQ: the four windows do not form quadrature")
        return math.inf if image == 0 else 20 * math.log10(wanted / image)

    def noise(self, f_if, output="I"):
        """Output noise terms of one output at f_IF, V^2/Hz referred to the core (Sections III-B, IV-B, VI-C).

        Every noise source is carried through every HTF (eq. 3 of Section II):
        - the source resistance, 4*k*T0*R_s at the input of every path, through the combined HTF
          of the output (its paths never conduct together, so the combination adds powers);
        - each switch's noise voltage e_sw2, in series in its own loop, through its own path's HTF;
        - the buffer's input noise, added at the core's output.
        wanted is the source noise that reaches the output through the wanted sideband (n = -1) alone.
        """
        self.check()
        n = np.arange(-self.harmonics, self.harmonics + 1)
        y_i, y_q, H = self.outputs(n, f_if)
        if output == "I":
            y, buf, pair = y_i / self.buf_i.gain, self.buf_i, (0, 2)
        elif output == "Q":
            y, buf, pair = y_q / self.buf_q.gain, self.buf_q, (3, 1)
        else:
            raise ModelError(f"output is I or Q, not {output!r}")
        source = 4 * K_BOLTZMANN * T0 * self.R_s
        terms = {
            "source": source * float(np.sum(np.abs(y) ** 2)),
            "switch": sum(self.paths[k].e_sw2 * float(np.sum(np.abs(H[k]) ** 2)) for k in pair),
            "buffer": buf.v_b2,
        }
        wanted = source * float(np.abs(y[n == -1][0]) ** 2)
        if wanted == 0:
            raise ModelError(f"no wanted sideband on {output}")
        return terms, wanted

    def nf_db(self, f_if, output="I"):
        """SSB noise figure: all output noise over the source noise of the wanted sideband alone (Section II, eq. 5)."""
        terms, wanted = self.noise(f_if, output)
        return 10 * math.log10(sum(terms.values()) / wanted)


def ideal(f_lo, R_s, R_sw, C, D=0.25, v_b2=0.0, gain=1.0, temp=T0):
    """Four identical paths with windows at k*T/4 and switch noise 4*k*T*R_sw."""
    paths = [Path(D=D, start=k / (4 * f_lo), R_sw=R_sw, C=C, e_sw2=4 * K_BOLTZMANN * temp * R_sw) for k in range(4)]
    return Mixer(f_lo=f_lo, R_s=R_s, paths=paths, buf_i=Buffer(gain, v_b2), buf_q=Buffer(gain, v_b2))
