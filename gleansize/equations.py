import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# a bound holds when it is met to within this fraction, so that a value built
# from decimal literals (2.2e-12 against 0.22 * 10e-12) is not refused by rounding
ROUNDING = 1e-9

COMPENSATION_RATIO = 0.22
CASCODE_RATIO = (1.2, 1.5)


def thermal_voltage(celsius):
    """kT/q in volts."""
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def _positive(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def _parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def gbw_hz(gm, cc):
    """Unity-gain bandwidth in hertz from the input gm (S) and Cc (F).

    Reference thesis, chapter 2 (Structure of the operational amplifier),
    eq. 2.3, used again in section 5.2 (Differential pair), eq. 5.4.
    """
    return _positive("gm", gm) / (2 * math.pi * _positive("Cc", cc))


def pair_gain(gm, gm_c_mirror, ro_c_mirror, ro_s_mirror, gm_c_fold, ro_c_fold, ro_s_fold, ro_in):
    """Gain of one input pair into the folded cascode (V/V).

    The output resistance is the mirror side, gm_c ro_c ro_s, in parallel
    with the folding side, gm_c ro_c (ro_s || ro_in), where ro_in is the
    input device on the folding node. Transconductances in S, resistances
    in ohms. Reference thesis, section 2.1 (Folded cascode), eqs. 2.7 to 2.11.
    """
    mirror = (_positive("gm_c_mirror", gm_c_mirror) * _positive("ro_c_mirror", ro_c_mirror)
              * _positive("ro_s_mirror", ro_s_mirror))
    fold_source = _parallel(_positive("ro_s_fold", ro_s_fold), _positive("ro_in", ro_in))
    fold = _positive("gm_c_fold", gm_c_fold) * _positive("ro_c_fold", ro_c_fold) * fold_source
    return _positive("gm", gm) * _parallel(mirror, fold)


def folded_cascode_gain(nmos, pmos):
    """Gain of both pairs (V/V), the sum of their pair_gain.

    Each argument is a mapping of pair_gain's keyword arguments for that
    pair. Reference thesis, section 2.1 (Folded cascode), eq. 2.12.
    """
    return pair_gain(**nmos) + pair_gain(**pmos)


def quiescent_current(alpha, ib):
    """Output quiescent current Iq = alpha * IB in amperes.

    alpha is the size ratio of output transistor to replica. Reference
    thesis, chapter 4 (Class-AB output stage), eq. 4.4.
    """
    return _positive("alpha", alpha) * _positive("IB", ib)


def max_output_current(iq):
    """Largest output current, 4 Iq, in amperes.

    Reference thesis, chapter 4 (Class-AB output stage), eq. 4.5.
    """
    return 4 * _positive("Iq", iq)


def min_output_current(iq):
    """Least current of the output transistors, (2 - sqrt 2)^2 Iq, in amperes.

    Reference thesis, chapter 4 (Class-AB output stage), eq. 4.6.
    """
    return (2 - math.sqrt(2)) ** 2 * _positive("Iq", iq)


def min_compensation_capacitance(cl):
    """Least Miller capacitance, 0.22 CL, in farads.

    Reference thesis, section 5.2 (Differential pair), eq. 5.5.
    """
    return COMPENSATION_RATIO * _positive("CL", cl)


def check_compensation_capacitance(cc, cl):
    """Return Cc (F), refusing one under 0.22 CL.

    Reference thesis, section 5.2 (Differential pair), eq. 5.5.
    """
    cc = _positive("Cc", cc)
    least = min_compensation_capacitance(cl)
    if cc < least * (1 - ROUNDING):
        raise ValueError(f"compensation capacitance Cc = {cc:.4g} F is under {COMPENSATION_RATIO} CL = {least:.4g} F")
    return cc


def cascode_current_range(lone_tail):
    """Least and largest cascode current in amperes, 1.2 and 1.5 times the
    tail current of a lone pair (the pair that carries both tails).

    Reference thesis, section 5.3 (Folded cascode), eq. 5.7.
    """
    lone_tail = _positive("lone-pair tail current", lone_tail)
    return CASCODE_RATIO[0] * lone_tail, CASCODE_RATIO[1] * lone_tail


def check_cascode_current(current, lone_tail):
    """Return the cascode current (A), refusing one outside 1.2 to 1.5 times
    the lone-pair tail current.

    Reference thesis, section 5.3 (Folded cascode), eq. 5.7.
    """
    current = _positive("cascode current", current)
    least, largest = cascode_current_range(lone_tail)
    if current < least * (1 - ROUNDING) or current > largest * (1 + ROUNDING):
        raise ValueError(
            f"cascode current {current:.4g} A is outside {CASCODE_RATIO[0]} to {CASCODE_RATIO[1]} times "
            f"the lone-pair tail, {least:.4g} A to {largest:.4g} A"
        )
    return current


def bias_vb1_max(vdd, vdsat_cascode, vth_cascode, vdsat_source):
    """Highest VB1 in volts, VDD - VDSAT - VTH - VDSAT of the upper cascode
    and its current source (magnitudes).

    Reference thesis, section 2.1 (Folded cascode), eq. 2.16, with the
    worked figure in section 5.3 (Folded cascode), eq. 5.9.
    """
    stack = bias_vb2(vdsat_cascode, vth_cascode, vdsat_source)
    vdd = _positive("VDD", vdd)
    if stack >= vdd:
        raise ValueError(f"VB1 stack of {stack:.4g} V leaves no room under VDD = {vdd:.4g} V")
    return vdd - stack


def bias_vb2(vdsat_cascode, vth_cascode, vdsat_source):
    """VB2 in volts, VDSAT + VTH + VDSAT of the lower cascode and its
    current source.

    Reference thesis, section 2.1 (Folded cascode), eq. 2.17, with the
    worked figure in section 5.3 (Folded cascode), eq. 5.10.
    """
    return (_positive("VDSAT of the cascode", vdsat_cascode) + _positive("VTH of the cascode", vth_cascode)
            + _positive("VDSAT of the source", vdsat_source))


def second_pole_rad_s(gm_out, cc, c1, cl):
    """Second pole of the compensated amplifier in rad/s,
    gm_out Cc / (C1 CL + Cc (C1 + CL)), with C1 on the output gates.

    The reference thesis does not give this pole. The expression is the one
    of the gleansize architecture, section Bandwidth and stability. It is the
    pole of plain Miller compensation, with Cc on the output gates. With Cc
    on a cascode source, as in this amplifier, the non-dominant poles can
    form a complex pair well above it.
    """
    gm_out = _positive("gm_out", gm_out)
    cc = _positive("Cc", cc)
    c1 = _positive("C1", c1)
    cl = _positive("CL", cl)
    return gm_out * cc / (c1 * cl + cc * (c1 + cl))
