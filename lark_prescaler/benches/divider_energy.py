"""Energy per input cycle E_cyc (architecture, section 1).

E_cyc = (Q_dut vdd - r C_load vdd^2) / cycles: Q_dut the charge drawn from the
DUT's own source over the measured cycles, r the output's rising edges in that
window, C_load the 1 fF plus the load cell's CK input.  Each rising edge draws
C_load vdd from VDUT into the load: that is the load's energy, not the DUT's.
"""
import numpy as np

from .spice import BenchError


def charge(t, i, t_from: float, t_to: float) -> float:
    """Charge a source gives over [t_from, t_to] (C): -integral of its current.

    ngspice's current through a voltage source is positive into its + node,
    so a source that supplies charge shows a negative current.
    """
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise BenchError(f"charge window [{t_from:.4e}, {t_to:.4e}] s is not inside the run")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    ii = np.interp(tt, t, i)
    return -float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def e_cyc(q: float, vdd: float, rises: int, c_load: float, cycles: int) -> float:
    """Energy per input cycle (J)."""
    if cycles <= 0 or vdd <= 0 or c_load < 0 or rises < 0:
        raise BenchError(f"E_cyc: unusable input cycles={cycles}, vdd={vdd}, C_load={c_load}, rises={rises}")
    return (q * vdd - rises * c_load * vdd ** 2) / cycles


def c_in(q_rise: float, q_fall: float, vdd: float) -> float:
    """Input capacitance (F) from the charge an ideal source gives over a rising edge.

    The measures are integrals of the source's current: negative while it
    gives charge (rise), positive while it takes it back (fall).  Either
    sign the other way round is a swapped measure or edge: BenchError.
    """
    if not (q_rise < 0 < q_fall):
        raise BenchError(f"CK input charge: rise {q_rise:.4e} C, fall {q_fall:.4e} C; "
                         f"expected the source to give charge on the rise and take it back on the fall")
    return -q_rise / vdd
