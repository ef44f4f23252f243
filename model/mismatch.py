import re

import numpy as np

from . import divider

BODY_CONSTANT = "sw_mm_sky130_fd_pr__res_high_po"
HEAD_CONSTANT = "sw_mm_sky130_fd_pr__res_generic_po_head"
GLOBAL_MODELS = "sky130A/libs.tech/combined/continuous/models_global.spice"


class MismatchError(Exception):
    pass


def kit_constant(text, name):
    """One matching constant of the kit, in relative units times um (or sqrt um for the head)."""
    found = re.findall(rf"^\+?\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MismatchError(f"{name} is not given once in the kit's global models")
    return float(found[0])


def strip_sigmas(width_um, length_um, body_constant, head_constant):
    """Relative sigma of one strip's body and head, as the kit's resistor model draws them."""
    return body_constant / np.sqrt(width_um * length_um), head_constant / np.sqrt(width_um)


def sections(order, strip_ohms):
    """String below t0, the 31 segments and the string above t31, from strip resistances in string order."""
    strip_ohms = np.asarray(strip_ohms, dtype=float)
    groups = []
    start = 0
    for node, strips in order:
        part = strip_ohms[..., start:start + len(strips)]
        groups.append((node, 1 / np.sum(1 / part, axis=-1)))
        start += len(strips)
    if start != strip_ohms.shape[-1]:
        raise MismatchError("strip resistances do not match the string")
    nodes = [node for node, _ in groups]
    try:
        first = nodes.index("t0")
        last = nodes.index(f"t{divider.CODES - 1}")
    except ValueError:
        raise MismatchError("the string has no taps t0 and t31") from None
    if last - first != divider.CODES - 1:
        raise MismatchError("the taps are not one segment apart")
    values = [value for _, value in groups]
    bottom = sum(values[:first + 1])
    top = sum(values[last + 1:])
    return bottom, np.stack(values[first + 1:last + 1], axis=-1), top


def ratio_draws(order, body_constant, head_constant, draws, rng):
    """Change of each tap ratio from the nominal strips, one row a draw."""
    nominal = []
    sigmas = []
    for _, strips in order:
        for width, length in strips:
            body, head = divider.strip_ohm(width, length)
            body_sigma, head_sigma = strip_sigmas(width, length, body_constant, head_constant)
            nominal.append((body, head))
            sigmas.append((body_sigma, head_sigma))
    nominal = np.array(nominal)
    sigmas = np.array(sigmas)
    scale = 1 + sigmas * rng.standard_normal((draws,) + nominal.shape)
    drawn = np.sum(nominal * scale, axis=-1)
    base = divider.tap_ratios(*sections(order, nominal.sum(axis=-1)))
    return divider.tap_ratios(*sections(order, drawn)) - base
