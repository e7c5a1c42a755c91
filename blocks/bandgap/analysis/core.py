import math

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

IQ_LIMIT_UA = 40.0
BIAS_LIMIT_UA = 1.0
TEMPCO_LIMIT_PPM = 60.0
TEMPCO_MARGIN_PPM = 15.0


class AnalysisError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


# equation (1)
def r_prime(ra, rc, rd):
    return ra * (rc + rd) / rd


def i_ctat(vbe3, rprime, mirror_ratio):
    """p107 carries mirror_ratio times the current that opamp2 forces through Ra."""
    return mirror_ratio * vbe3 / rprime


# equation (2)
def i_ptat(temp_c, r1, ratio, offset=0.0):
    return (thermal_voltage(temp_c) * math.log(ratio) + offset) / r1


# equation (3), with alpha = 1/m because each diode passes its whole emitter current into the string
def v_b(iptat, ictat, alpha, rb):
    return rb * (iptat + ictat * (1 + alpha))


# equation (4)
def v_ref(iptat, ictat, alpha, r1, r2, rb):
    return iptat * (r1 + r2 + rb) + ictat * (rb + alpha * (rb - r2))


def coefficients(r1, r2, rb, rprime, alpha, mirror_ratio, ratio):
    """Vref = a V_T + b VBE3, so the first-order tempco vanishes where a / b = K."""
    a = math.log(ratio) * (r1 + r2 + rb) / r1
    b = mirror_ratio * (rb + alpha * (rb - r2)) / rprime
    return a, b


def k_coefficient(temps, vbe3):
    """K = -dVBE3/dT / (dV_T/dT), over the ends of the range so that the ends of Vref meet."""
    if len(temps) != len(vbe3) or len(temps) < 2:
        raise AnalysisError("K needs VBE3 at two temperatures or more")
    return -(vbe3[-1] - vbe3[0]) / (thermal_voltage(temps[-1]) - thermal_voltage(temps[0]))


def zero_load_bias(iptat, ictat, alpha):
    """The current the output device supplies through R2 at zero load."""
    return iptat - alpha * ictat


def box_tempco(temps, values):
    if len(temps) != len(values) or len(temps) < 2:
        raise AnalysisError("a tempco needs values at two temperatures or more")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise AnalysisError(f"a tempco of a mean of {mean} V means nothing")
    return (max(values) - min(values)) / (mean * (max(temps) - min(temps))) * 1e6


def tilt_and_curvature(temps, values):
    """Tilt is the end-to-end slope; curvature is the box tempco of what is left."""
    mean = sum(values) / len(values)
    slope = (values[-1] - values[0]) / (temps[-1] - temps[0])
    rest = [value - slope * (temp - temps[0]) for temp, value in zip(temps, values)]
    span = max(temps) - min(temps)
    return slope / mean * 1e6, (max(rest) - min(rest)) / (mean * span) * 1e6


def worst(figures, highest=True):
    """The corner with the highest (or lowest) figure, from a dict of corner to figure."""
    if not figures:
        raise AnalysisError("no corner to pick a worst from")
    for name, value in figures.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise AnalysisError(f"{name} has no figure ({value!r})")
    pick = max if highest else min
    return pick(figures.items(), key=lambda item: item[1])


def check_iq(figures_ua):
    name, value = worst(figures_ua)
    return {"corner": name, "iq_ua": value, "margin_ua": IQ_LIMIT_UA - value, "met": value <= IQ_LIMIT_UA}


def check_bias(figures_ua):
    name, value = worst(figures_ua, highest=False)
    return {"corner": name, "bias_ua": value, "margin_ua": value - BIAS_LIMIT_UA, "met": value >= BIAS_LIMIT_UA}


def check_tempco(figures_ppm):
    name, value = worst(figures_ppm)
    margin = TEMPCO_LIMIT_PPM - value
    return {"corner": name, "tc_ppm": value, "margin_ppm": margin, "met": value <= TEMPCO_LIMIT_PPM,
            "needs_correction": margin < TEMPCO_MARGIN_PPM}


def root_sum_square(terms):
    return math.sqrt(sum(value * value for value in terms))
