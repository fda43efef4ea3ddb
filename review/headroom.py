"""Preamp headroom and gain at the ends of the input range, DC, with the real bias block."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from appdrop.ngspice import SimulationError, header, run
from review.common import (run_checked, BUILD, CELLS, OPTIONS, WORKERS, corner_temp, corner_vdd, read_wrdata, table,
                           thermal_voltage)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RULE_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
LEVELS = (0.6625, 1.0375, 1.05)
BOTTOM_TAP = 0.6625
SWEEP = 0.030
STEP = 0.001

PAIR = ("xm1", "xm2")
TAIL = "xm3"
QUANTITIES = ("vds", "vgs", "vdss", "ids")


def device(name):
    return f"@n.xpre.{name}.nsg13_lv_nmos"


def vectors():
    names = ["v(outp)", "v(outn)", "v(xpre.tail)", "v(vbias)"]
    names += [f"{device(name)}[{quantity}]" for name in PAIR + (TAIL,) for quantity in QUANTITIES]
    return names


def deck(corner):
    lines = [f"preamp headroom {corner}", header(corner).rstrip(), OPTIONS,
             f".include {CELLS}/bias.spice",
             f".include {CELLS}/preamp.spice",
             "vsup vdd 0 {vdd}",
             "vground vss 0 0",
             "xbias vbias vdd vss bias",
             f"vinn inn 0 {LEVELS[0]}",
             f"vinp inp 0 {LEVELS[0]}",
             "xpre inp inn vbias outp outn vdd vss preamp",
             ".control",
             "save " + " ".join(vectors()),
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vinn {level}",
                  f"dc vinp {level - SWEEP:.4f} {level + SWEEP:.4f} {STEP}",
                  f"wrdata sweep{index}.txt " + " ".join(vectors())]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def at_balance(sweep, level, name):
    return float(np.interp(level, sweep["v-sweep"], sweep[name]))


def figures(corner, level, sweep):
    vin = sweep["v-sweep"] - level
    differential = sweep["v(outp)"] - sweep["v(outn)"]
    gain = np.gradient(differential, vin)

    pair = {quantity: at_balance(sweep, level, f"{device(PAIR[0])}[{quantity}]") for quantity in QUANTITIES}
    tail = {quantity: at_balance(sweep, level, f"{device(TAIL)}[{quantity}]") for quantity in QUANTITIES}
    margins = [sweep[f"{device(name)}[vds]"] - sweep[f"{device(name)}[vdss]"] for name in PAIR]

    # The drains at balance stand for VDD - I*R/2, so the rule uses this corner's own I and R.
    drains = at_balance(sweep, level, "v(outp)") / 2 + at_balance(sweep, level, "v(outn)") / 2
    thermal = thermal_voltage(corner_temp(corner))
    return {
        "corner": corner,
        "level": level,
        "gain": float(np.interp(0.0, vin, gain)),
        "vgs": pair["vgs"],
        "pair_margin": pair["vds"] - pair["vdss"],
        "pair_margin_worst": float(min(margin.min() for margin in margins)),
        "tail_margin": tail["vds"] - tail["vdss"],
        "tail_vdsat": tail["vdss"],
        "tail_current": tail["ids"],
        "drains": drains,
        "vdd": corner_vdd(corner),
        "bottom_sum": pair["vgs"] + tail["vdss"],
        "top_vgs_min": level - drains + 4 * thermal,
    }


def simulate(corner):
    folder = BUILD / "headroom" / corner
    run(deck(corner), folder, name="headroom")
    results = []
    for index, level in enumerate(LEVELS):
        sweep = read_wrdata(folder / f"sweep{index}.txt")
        missing = [name for name in vectors() if name.lower() not in sweep]
        if missing:
            raise SimulationError(f"{folder}: no vector {missing[0]}")
        results.append(figures(corner, level, sweep))
    return results


def verdict(holds):
    return "holds" if holds else "FAILS"


def summary(results):
    columns = ("corner", "vin V", "gain", "VGS mV", "pair VDS-VDSAT mV", "worst in +-30 mV", "tail VDS-VDSAT mV",
               "tail ID uA", "drains V")
    rows = [(item["corner"], f"{item['level']:.4f}", f"{item['gain']:.2f}", f"{item['vgs'] * 1e3:.0f}",
             f"{item['pair_margin'] * 1e3:.0f}", f"{item['pair_margin_worst'] * 1e3:.0f}",
             f"{item['tail_margin'] * 1e3:.0f}", f"{item['tail_current'] * 1e6:.1f}", f"{item['drains']:.3f}")
            for item in results]
    lines = ["Preamp DC sweep with the bias block (schematic), inn at the level, inp swept +-30 mV", "",
             table(columns, rows), ""]

    # The plan's formulas take 4kT/q as the pair's VDSAT, while PSP's own VDSAT is larger in moderate
    # inversion, so each rule is shown with the margin that PSP gives for the same device.
    rule_rows = []
    for item in results:
        if item["level"] == BOTTOM_TAP:
            rule_rows.append((item["corner"], "bottom", f"{item['level']:.4f}", "VGS + VDSAT(tail)",
                              f"{item['bottom_sum'] * 1e3:.0f} mV", "< 660 mV", verdict(item["bottom_sum"] < 0.66),
                              "tail", f"{item['tail_margin'] * 1e3:.0f}", verdict(item["tail_margin"] > 0),
                              "yes" if item["corner"] in RULE_CORNERS else "no"))
    for item in results:
        if item["level"] != BOTTOM_TAP:
            rule_rows.append((item["corner"], "top", f"{item['level']:.4f}", "VGS",
                              f"{item['vgs'] * 1e3:.0f} mV", f">= {item['top_vgs_min'] * 1e3:.0f} mV",
                              verdict(item["vgs"] >= item["top_vgs_min"]),
                              "pair", f"{item['pair_margin'] * 1e3:.0f}", verdict(item["pair_margin"] > 0),
                              "yes" if item["corner"] in RULE_CORNERS else "no"))
    lines += ["Headroom rules, and the same device's VDS - VDSAT from PSP", "",
              table(("corner", "rule", "vin V", "quantity", "value", "limit", "formula", "device", "VDS-VDSAT mV",
                     "saturated", "plan corner"), rule_rows)]
    failed = [row for row in rule_rows if "FAILS" in (row[6], row[9]) and row[10] == "yes"]
    lines += ["", f"rows failing at the plan's corners: {len(failed)}"]
    return "\n".join(lines), failed


def main():
    def work():
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = [item for batch in pool.map(simulate, CORNERS) for item in batch]
        return summary(results)[0]

    return run_checked("headroom", work)


if __name__ == "__main__":
    sys.exit(main())
