import math

from scipy.special import kolmogi


def dnl_bound(budget_lsb: float, sigmas: float, carry_units: int) -> float:
    return budget_lsb / (sigmas * math.sqrt(carry_units))


def inl_yield_bound(budget_lsb: float, miss_per_sample: float, units: int) -> float:
    # max |B| of a standard Brownian bridge follows the Kolmogorov distribution
    bridge_limit = kolmogi(miss_per_sample)
    return budget_lsb / (bridge_limit * math.sqrt(units))


def sigma_target(dnl: float, inl: float) -> float:
    return min(dnl, inl)


def unit_sigma(gm_id: float, a_vt: float, width: float, length: float) -> float:
    return gm_id * a_vt / math.sqrt(width * length)


def a_term(gm_id: float, a_vt: float) -> float:
    return (gm_id * a_vt) ** 2


def a_term_fit(a_beta_pair: float, a_vt_pair: float, vov: float) -> float:
    # pair constants from the fit, halved for one device
    return (a_beta_pair**2 + (2 * a_vt_pair / vov) ** 2) / 2


def unit_sigma_fit(a_beta_pair: float, a_vt_pair: float, vov: float, width: float, length: float) -> float:
    return math.sqrt(a_term_fit(a_beta_pair, a_vt_pair, vov) / (width * length))


def accepts(a_term: float, sigma_target: float, width: float, length: float) -> bool:
    return a_term <= sigma_target**2 * width * length
