"""Trim bench: pick the F and Q codes at 27 C and 1.8 V, then check them across temperature and supply."""

from __future__ import annotations

from . import rf, sim

TRIM_TEMP, TRIM_VDD = 27.0, 1.8
DEFAULT = (4, 0)
BAND = (2.40e9, 2.48e9)
SWEEP = "sp lin 261 1.3g 2.6g"

# Lf's loss falls 18% from 27 C to -20 C (about 1 ohm) and gm_f rises, so a pair
# must keep this much loop margin at 27 C to stay stable when cold.
GUARD_OHM = 1.5

# The picked pair must hold at both ends of the temperature and supply ranges,
# not only at the corner's own conditions. The untrimmed pair is swept on the
# same conditions, so rejection before and after trim compare on one basis.
CHECKS = [(-20.0, 1.71), (-20.0, 1.89), (85.0, 1.71), (85.0, 1.89)]


def sweep_codes(bench, header, codes, name):
    """S-parameter sweeps of code pairs (F, Q), or (F, Q, LG) for a pair in low gain."""
    control = []
    for index, code in enumerate(codes):
        fcode, qcode, lg = (code + (0,))[:3]
        control += sim.code_control(fcode, qcode, lg)
        control += [SWEEP, f"write {name}{index}.raw s_1_1 s_2_1"]
    text = sim.deck(f"pienotch-lna trim sweep {name}", header, bench.netlist, sim.TWO_PORT, control)
    files = sim.run(bench.folder, name, text, [f"{name}{index}.raw" for index in range(len(codes))])
    results = {}
    for code, path in zip(codes, files):
        plot = sim.read_plot(path)
        freq = plot.scale
        results[code] = {
            "ir_db": rf.least_rejection_db(freq, plot["s_2_1"], band=BAND),
            "s21_db": float(rf.db20(rf.value_at(freq, plot["s_2_1"], 2.44e9))),
            "s11_max_db": rf.max_in_band_db(freq, plot["s_1_1"], BAND),
            "notch_hz": notch_frequency(freq, plot["s_2_1"]),
        }
    return results


def worst_over(sweeps, code):
    """Condition and value of the least rejection of one code pair over every swept condition."""
    return rf.pick_min({condition: figures[code]["ir_db"] for condition, figures in sweeps.items()})


def notch_frequency(freq, s21):
    low = (freq >= 1.3e9) & (freq <= 2.0e9)
    index = rf.db20(s21[low]).argmin()
    return float(freq[low][index])


def main() -> int:
    bench = sim.bench_from_env()

    # SEARCH AT 27 C AND 1.8 V
    trim_header = sim.header_at(bench, TRIM_TEMP, TRIM_VDD, "header_trim.spice")
    search = sweep_codes(bench, trim_header, sim.CODES, "search")
    crossings = sim.loop_sweeps(bench, trim_header)

    kept = {}
    for code, figures in search.items():
        below_notch = [real for frequency, real in crossings[code] if frequency < figures["notch_hz"]]
        if below_notch and min(real for _, real in crossings[code]) >= GUARD_OHM:
            kept[code] = figures["ir_db"]
    if not kept:
        raise sim.SimulationError(f"{bench.label}: no code pair keeps a loop margin of {GUARD_OHM} ohm")
    pair, ir_trim = rf.pick_max(kept)

    # CHECK AT THE CORNER AND THE RANGE ENDS
    # Low gain runs at the pair that high gain picked, since production trims once.
    low_gain = pair + (1,)
    codes = list(dict.fromkeys([pair, DEFAULT, low_gain]))
    conditions = list(dict.fromkeys([(bench.temp, bench.vdd)] + CHECKS))
    sweeps = {}
    for index, (temp, vdd) in enumerate(conditions):
        name = "own" if index == 0 else f"check{index}"
        header = sim.header_at(bench, temp, vdd, f"header_{name}.spice")
        sweeps[(temp, vdd)] = sweep_codes(bench, header, codes, f"{name}_")
    own = sweeps[conditions[0]]
    worst_condition, ir_worst = worst_over(sweeps, pair)
    _, ir_before_worst = worst_over(sweeps, DEFAULT)
    _, ir_low_gain = worst_over(sweeps, low_gain)

    print(f"ir_before_at_trim_db = {search[DEFAULT]['ir_db']:.6g}")
    print(f"ir_before_db = {ir_before_worst:.6g}")
    print(f"ir_at_trim_db = {ir_trim:.6g}")
    print(f"ir_db = {ir_worst:.6g}")
    print(f"ir_worst_temp = {worst_condition[0]:g}")
    print(f"ir_worst_vdd = {worst_condition[1]:g}")
    print(f"ir_lg_db = {ir_low_gain:.6g}")
    print(f"trim_f = {pair[0]}")
    print(f"trim_q = {pair[1]}")
    print(f"pairs_kept = {len(kept)}")
    print(f"trim_s21_db = {own[pair]['s21_db']:.6g}")
    print(f"trim_s11_max_db = {own[pair]['s11_max_db']:.6g}")
    return 0


if __name__ == "__main__":
    sim.command("trim", main)
