"""Calibration released 1 us after the supply ramp, against the same calibration with the bias settled."""

import os
import sys
from pathlib import Path

import numpy as np

from appdrop.adc_run import (BITS, IMAGE, PERIOD, BenchError, compile_controller, first_crossing, frozen_codes,
                             read_table, recorded_run, run_ngspice)
from appdrop.measure import MeasureError
from appdrop.mismatch import mismatch_header

SEED = 7
# slices on the two end taps, each with its own controller input and trims
SLICE_TAPS = (1, 31)
SUPPLY_RAMP = 10e-9
RESET_AFTER_SUPPLY = 1e-6
CAL_CYCLES = 61
TAIL_CYCLES = 2
RECORD = "levels.txt"

DECK = """* reset_after_bias: bias, two slices with their bank flip-flops and the controller, reset released 1 us after the supply is valid
.include {header}
.include {netlist}
.include {root}/benches/cal_ctrl.inc

.param ramp={ramp} period={period} ramped={ramped}
.param release={release}

* supply, ladder ends and input from 0 V over the ramp, or on from the start
vsupply supply 0 pwl 0 {{ramped ? 0 : vdd}} {{ramp}} {{vdd}}
vground vss 0 0
vhigh highsrc 0 pwl 0 {{ramped ? 0 : vrefh}} {{ramp}} {{vrefh}}
rhigh highsrc ref_high 1
vlow lowsrc 0 pwl 0 {{ramped ? 0 : vrefl}} {{ramp}} {{vrefl}}
rlow lowsrc ref_low 1
vinput insrc 0 pwl 0 {{ramped ? 0 : (vrefl+vrefh)/2}} {{ramp}} {{(vrefl+vrefh)/2}}
rinput insrc vin 200

* clock through 50 ohm with 50 ps edges once the supply is valid, reset released a quarter period after a fall
vclock clocksrc 0 pulse 0 {{vdd}} {{ramp+period/2}} 50p 50p {{period/2-50p}} {{period}}
rclock clocksrc clk 50
vreset rst_n 0 pwl 0 0 {{release}} 0 {{release+50p}} {{vdd}}

xbias vbias supply vss bias
* The other 29 slices' share of the 8.1 pF of preamp tail and StrongARM source gates on vbias, as one
* capacitor of 7.6 pF (71 um square at 1.5 fF/um2).
xvbias_load vbias vss cap_cmim w=71u l=71u

xladder ref_high ref_low {taps} vss ladder
xcal cal cal_slices supply vss cal_buffer
{slices}
{loads}

* controller on the banked decisions, with the absent slices' outputs held low
xcontroller clk rst_n {controller_t} cal done {controller_trims} cal_controller

.tran 10p {end} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(vbias) v(rst_n) v(done) v(cal) {saved}
run
wrdata {record} v(supply) v(vbias) v(rst_n) v(done) v(cal) {saved}
quit
.endc
.end
"""


def write_deck(folder, header, netlist, ramped):
    release = SUPPLY_RAMP + RESET_AFTER_SUPPLY + PERIOD / 4
    end = release + (CAL_CYCLES + TAIL_CYCLES) * PERIOD
    slices, loads, saved = [], [], []
    controller_t, controller_trims = [], []
    for k in range(1, 32):
        if k in SLICE_TAPS:
            trims = [f"trim{4 * k - 4 + bit}" for bit in range(BITS)]
            slices.append(f"xslice{k} vin tap{k} clk vbias cal_slices {' '.join(trims)} decision{k} supply vss slice")
            slices.append(f"xbank{k} decision{k} clk t{k} supply vss dff")
            loads.append(f"ct{k} t{k} vss 5f")
            controller_t.append(f"t{k}")
            saved += [f"v({name})" for name in trims]
        else:
            controller_t.append("vss")
        controller_trims += [f"trim{4 * k - 4 + bit}" for bit in range(BITS)]
    deck = Path(folder) / f"reset_after_bias_{'ramped' if ramped else 'settled'}.sp"
    deck.write_text(DECK.format(
        header=header, netlist=netlist, root=Path(__file__).resolve().parents[1], ramp=f"{SUPPLY_RAMP:.6g}",
        period=f"{PERIOD:.6g}", ramped=int(ramped), release=f"{release:.6g}", end=f"{end:.6g}",
        taps=" ".join(f"tap{k}" for k in range(1, 32)), slices="\n".join(slices), loads="\n".join(loads),
        controller_t=" ".join(controller_t), controller_trims=" ".join(controller_trims),
        saved=" ".join(saved), record=RECORD))
    return deck


def codes_of(folder, vdd):
    names = ["v(supply)", "v(vbias)", "v(rst_n)", "v(done)"]
    names += [f"v(trim{4 * k - 4 + bit})" for k in SLICE_TAPS for bit in range(BITS)]
    columns = read_table(Path(folder) / RECORD, names)
    time = columns["time"]
    done_rise = first_crossing(time, columns["v(done)"], vdd / 2)
    if done_rise is None:
        raise MeasureError("done never rises")
    trims = [columns[f"v(trim{4 * k - 4 + bit})"] for k in SLICE_TAPS for bit in range(BITS)]
    # frozen_codes reads 31 slices: pad the absent ones with held lows
    padded = [np.zeros_like(time)] * (31 * BITS)
    for position, k in enumerate(SLICE_TAPS):
        padded[4 * k - 4:4 * k] = trims[BITS * position:BITS * position + BITS]
    codes = frozen_codes(time, padded, done_rise, vdd)
    release = first_crossing(time, columns["v(rst_n)"], vdd / 2)
    vbias = float(np.interp(release, time, columns["v(vbias)"]))
    return [codes[k - 1] for k in SLICE_TAPS], vbias, float(columns["v(vbias)"][-1])


def main():
    if sys.argv[1:] == ["--signoff"]:
        return recorded_run("reset_after_bias", "appdrop.reset_after_bias", ["slice", "ladder", "input_switch", "preamp", "strongarm", "trim_array", "sr_latch", "bias", "cal_buffer", "dff"], "ss_hot")
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"reset_after_bias: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    results = {}
    try:
        seeded = mismatch_header(header, SEED, folder)
        compile_controller(folder)
        for ramped in (True, False):
            run = Path(folder) / ("ramped" if ramped else "settled")
            run.mkdir(exist_ok=True)
            (run / IMAGE).write_bytes((Path(folder) / IMAGE).read_bytes())
            deck = write_deck(run, seeded, netlist, ramped)
            _, seconds = run_ngspice(run, deck, "run.log")
            results[ramped] = (*codes_of(run, vdd), seconds)
    except (BenchError, MeasureError) as error:
        print(f"reset_after_bias: {error}", file=sys.stderr)
        return 1

    for ramped, label in ((True, "ramped"), (False, "settled")):
        codes, vbias_release, vbias_end, seconds = results[ramped]
        for k, code in zip(SLICE_TAPS, codes):
            print(f"{label}_trim_code_{k} = {code}")
        print(f"{label}_vbias_at_release_v = {vbias_release:.4f}")
        print(f"{label}_vbias_at_end_v = {vbias_end:.4f}")
        print(f"{label}_ngspice_cpu_s = {seconds:.0f}")
    print(f"codes_equal = {int(results[True][0] == results[False][0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
