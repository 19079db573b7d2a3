"""First sizes of the sizer from the delay model, equations (2) to (5)."""

import copy

from . import model

SEARCH_STEPS = 60
PAST_PEAK_PS = 5.0           # the scan of INV5 stops once its margin is this far past its peak


class SeedError(model.ModelError):
    pass


def _scaled_stack(params, scale):
    """The kit's figures, measured at its own sizes, with the stack current scaled to first order."""
    stack = dict(params["i_stack_gate"], ua=[[i * scale for i in row] for row in params["i_stack_gate"]["ua"]])
    return dict(params, i_stack_ua=[i * scale for i in params["i_stack_ua"]], i_stack_gate=stack)


def _scaled_inv5(params, scale):
    """The kit's figures with the load part of INV5's fall delay and ramp scaled as 1 / W."""
    fit = dict(params["gates"]["inv5_fall"])
    fit["ps_per_ff"] = [k / scale for k in fit["ps_per_ff"]]
    fit["slew_ps_per_ff"] = [k / scale for k in fit["slew_ps_per_ff"]]
    return dict(params, gates=dict(params["gates"], inv5_fall=fit))


def _solve(f, lo, hi, want, rising):
    """x in [lo, hi] where the monotonic f(x) reaches want, by bisection; None when it does not."""
    f_lo, f_hi = f(lo), f(hi)
    if not (min(f_lo, f_hi) <= want <= max(f_lo, f_hi)):
        return None
    for _ in range(SEARCH_STEPS):
        mid = (lo + hi) / 2
        if (f(mid) < want) == rising:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def conductance(cell):
    """MEN, M2, M3 and M4 in series as devices of one length, with VCN at the supply."""
    return 1 / sum(1 / cell[name]["w"] for name in ("men", "m2", "m3", "m4"))


def lowest_vcn(params, floor):
    """The floor, or the lowest VCN of the kit's figures where the floor lies under them."""
    return max(floor, params["vcn_v"][0])


def stack_scale_m4(params, sizes, vcn, wiring, want_ps):
    """Scale of the stack current that puts the stage delay at want_ps at this VCN."""
    def delay(scale):
        try:
            return model.stage_delay(sizes, _scaled_stack(params, scale), vcn, wiring)
        except model.ModelError:
            return float("inf")       # the keeper outweighs the stack: the cell does not fire
    return _solve(delay, 0.05, 20.0, want_ps, rising=False)


def margin_5(sizes, params, vcn, wiring):
    """Constraint (5) at the thresholds, in ps: the model's margin_5_threshold at one point."""
    return model.margin_5_threshold(sizes, params, vcn, wiring)


def first_sizes(start, kit, wiring, target, fast_corners, slow_corners, fast_aim, slow_aim, margin_aim, vcns,
                w_min, w_max, step):
    """M4, M3 and INV5's NMOS from the model; every other size as in start. With the figures behind them."""
    measured_at = kit.get("sizes", {}).get("pwscdc")
    if not measured_at:
        raise SeedError("the kit file does not name the sizes its figures were measured at")
    sizes = copy.deepcopy(start)
    cell = sizes["pwscdc"]
    notes = {}

    # M4: slow end at the fast process and the lowest VCN, where M4 alone sets the stack current. The
    # kit's figures start above the pump's floor, so the slow end is read at the lowest VCN that they
    # cover: a stage that is slow enough there is slow enough at the floor.
    widths = {}
    for corner in slow_corners:
        params = model.corner_parameters(kit, corner)
        scale = stack_scale_m4(params, sizes, lowest_vcn(params, target.vcn_min), wiring, slow_aim)
        if scale is None:
            raise SeedError(f"the model finds no M4 for a slow end of {slow_aim:.1f} ps at {corner}")
        widths[corner] = measured_at["m4"]["w"] * scale
    corner = min(widths, key=widths.get)
    cell["m4"] = dict(measured_at["m4"], w=min(max(widths[corner], w_min), w_max))
    notes["m4"] = (widths, corner)

    # M3: fast end at the slow process, VCN at the supply
    g_kit = conductance(measured_at)
    widths = {}
    for corner in fast_corners:
        params = model.corner_parameters(kit, corner)
        scale = stack_scale_m4(params, sizes, params["vdd"], wiring, fast_aim)
        if scale is None:
            raise SeedError(f"the model finds no stack for a fast end of {fast_aim:.1f} ps at {corner}")
        rest = 1 / (scale * g_kit) - sum(1 / cell[name]["w"] for name in ("men", "m2", "m4"))
        widths[corner] = 1 / rest if rest > 0 else w_max
    corner = max(widths, key=widths.get)
    cell["m3"] = dict(cell["m3"], w=min(max(widths[corner], w_min), w_max))
    notes["m3"] = (widths, corner)

    # INV5's NMOS: (5) at the thresholds at the fast process, worst over the VCN points
    kit_wn5 = kit["sizes"]["pwscdc"]["inv5"]["wn"]

    def worst_margin(wn5):
        trial = copy.deepcopy(sizes)
        trial["pwscdc"]["inv5"]["wn"] = wn5
        found = []
        for corner in slow_corners:
            params = _scaled_inv5(model.corner_parameters(kit, corner), wn5 / kit_wn5)
            # points under the kit's figures, such as the pump's floor, are past the model's reach
            for vcn in vcns:
                if model.above_floor(params, vcn):
                    found.append(margin_5(trial, params, min(vcn, params["vdd"]), wiring))
        return min(found)

    # the narrowest on the grid that meets the aim; where none does, the width of the largest margin
    grid = [w_min + step * k for k in range(int((w_max - w_min) / step + 1e-9) + 1)]
    margins = {}
    for wn5 in grid:
        margins[wn5] = worst_margin(wn5)
        if margins[wn5] >= margin_aim or margins[wn5] < max(margins.values()) - PAST_PEAK_PS:
            break
    wn5 = wn5 if margins[wn5] >= margin_aim else max(margins, key=margins.get)
    cell["inv5"] = dict(cell["inv5"], wn=wn5)
    notes["inv5"] = (margins[wn5], None)
    return sizes, notes
