"""Energy per input cycle E_cyc (the design reference, section 3).

E_cyc is the energy per input cycle drawn for the cell, its own clock input
included, less what its output gives its load:

    E_cyc = (vdd Q_dut + vdd (Q_drv - Q_drv0) - r C_load vdd^2) / cycles

Q_dut is the charge from the DUT's own source over the measured cycles.
Q_drv is the charge from the driver's source in the same run, and Q_drv0 the
driver's charge in a run at the same rate with no DUT: the difference is what
the DUT's CK input takes from the driver.  r is the output's rising edges in
the window and C_load the 1 fF plus the load cell's CK input: each rising
edge draws C_load vdd from the DUT's source into the load, and that is the
load's energy.  MC is held in the E_cyc runs, so it takes no charge.
"""
import numpy as np

from .spice import BenchError

# The definition as the limits file and the datasheets state it.
DEFINITION = ("E_cyc is the energy per input cycle drawn for the cell: its own supply, plus the "
              "charge its CK input takes from the driver (the driver's charge with the cell less "
              "its charge with nothing on CK, at the same rate), at vdd, less C_load vdd^2 for each "
              "output rising edge, C_load being 1 fF and the CK input of a second instance of the "
              "cell. MC is held, so it takes no charge.")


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


def ck_charge(q_with: float, q_alone: float) -> float:
    """Charge the DUT's CK input takes from the driver (C).

    q_with: the driver's charge with the DUT on its output; q_alone: with
    nothing on it, same rate and window.  A DUT's input only adds load, so a
    difference below zero is a swapped pair of runs: BenchError.
    """
    if q_with < 0 or q_alone < 0:
        raise BenchError(f"driver charge {q_with:.4e} C with the DUT, {q_alone:.4e} C without: "
                         f"a source that takes charge back over the window")
    if q_with < q_alone:
        raise BenchError(f"the driver gives {q_with:.4e} C with the DUT and {q_alone:.4e} C "
                         f"without it: less with a load than without, runs swapped")
    return q_with - q_alone


def e_cyc(q_dut: float, q_ck: float, vdd: float, rises: int, c_load: float, cycles: int) -> float:
    """Energy per input cycle (J): DUT supply and CK input charge at vdd, less the load's share."""
    if cycles <= 0 or vdd <= 0 or c_load < 0 or rises < 0:
        raise BenchError(f"E_cyc: unusable input cycles={cycles}, vdd={vdd}, C_load={c_load}, rises={rises}")
    if q_dut < 0 or q_ck < 0:
        raise BenchError(f"E_cyc: negative charge, DUT supply {q_dut:.4e} C, CK input {q_ck:.4e} C")
    drawn = (q_dut + q_ck) * vdd
    load = rises * c_load * vdd ** 2
    if load > drawn:
        raise BenchError(f"E_cyc: the load's {load:.4e} J ({rises} rises into {c_load:.4e} F) exceeds "
                         f"the {drawn:.4e} J drawn for the DUT")
    return (drawn - load) / cycles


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
