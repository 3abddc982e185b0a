"""Trim bench: the production procedure on ngspice, then the trimmed ratio over VIN.

The code is chosen at 27 C, VIN = 0.6 V and 1 uA whatever the corner's
temperature, then held at the corner's temperature with VIN at 0.45, 0.6 and
1.0 V. Every reading is its own short ngspice run from the settled presets,
and every run reads one deck text apart from its .temp line and its supply and
code, so a mismatch sample draws the same values in all of them.
"""
import math
import os
import resource
import subprocess
import sys

import numpy as np

from measure.cpu import write_record
from measure.waves import (MeasureError, average, load_wrdata, peak_to_peak, periods_before,
                           rising_edges)
from trim.procedure import NOMINAL_CODE, TrimError, choose_code

TRIM_TEMP = 27.0
TRIM_VIN = 0.6
CHECK_VINS = (0.45, 0.6, 1.0)
SETTLE_PERIODS = 4       # two decisions after the presets
MEASURE_PERIODS = 8      # four decisions
FIRST_WAIT = 300e-6      # the first ring edge; ss_cold at 0.45 V runs at about 100 us
SLACK = 3                # every later edge within 3 ring periods of the last
MIN_WAIT = 100e-6        # and never sooner than this; the first periods after the presets are short
VB_CEILING = 1.65        # VB settles near 1.65 V at VIN 1.0 V, not at 2 VIN
PROBE = "@c.xdut.xdivider.xct1.c1[capacitance]"
NAMES = ["vin", "vout", "tap", "celsius"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

DECK = """* realift trim reading
.include {header}
.temp {temp}
.options gmin=1e-15
.include {netlist}
.include {root}/spice/realift.spice
.include {root}/spice/core.spice
.include {root}/spice/stage.spice

vsrc vsrc 0 {vin}
rsrc vsrc vin 1k
bload vout 0 i=1u
cstore vout 0 100p

* TRIM pins driven from VOUT for a 1 bit, held at VSS for a 0 bit
btrim0 trim0x 0 v=v(vout)*{bit0}
btrim1 trim1x 0 v=v(vout)*{bit1}
btrim2 trim2x 0 v=v(vout)*{bit2}
rtrim0 trim0x trim0 10k
rtrim1 trim1x trim1 10k
rtrim2 trim2x trim2 10k

xdut vin vout 0 trim0 trim1 trim2 realift

btap tap 0 v=v(xdut.tapa)/{vin}
btemp celsius 0 v=temper

* PRESET, used with tran uic as in the steady bench
ipreset 0 vpreset 1u
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={vout0} v(xdut.vb)={vb0} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vin}
.ic v(xdut.vcon)=0.4 v(vpreset)=0.4
{flying}
.param vpre={vin} vbpre={vb0}
.include {root}/benches/settled.inc

.control
save v(vin) v(vout) v(tap) v(celsius)
let total = {total}
let n = -1
let last = 0
let period = 0
let guard = {first_wait}
stop when v(tap) < 0.3
stop when time > $&guard
tran 0.2u 50m uic
let now = vecmax(time)
if now > guard
  echo trim: ring tap never low by $&now s
  quit 1
end
while n < total
  delete all
  stop when v(tap) > 0.5
  stop when time > $&guard
  resume
  let now = vecmax(time)
  if now > guard
    wrdata {data} v(vin) v(vout) v(tap) v(celsius)
    echo trim: ring edge $&n missing at $&now s
    quit 1
  end
  let n = n + 1
  if n > 0
    let period = now - last
    let guard = now + {slack} * period
    if guard < now + {min_wait}
      let guard = now + {min_wait}
    end
  else
    let guard = now + {first_wait}
  end
  let last = now
  if n < total
    delete all
    stop when v(tap) < 0.3
    stop when time > $&guard
    resume
    let now = vecmax(time)
    if now > guard
      wrdata {data} v(vin) v(vout) v(tap) v(celsius)
      echo trim: ring tap stuck high after edge $&n at $&now s
      quit 1
    end
  end
end
wrdata {data} v(vin) v(vout) v(tap) v(celsius)
print {probe}
rusage all
.endc
.end
"""


class ReadingError(Exception):
    """An ngspice run of the bench failed or left no usable waveform."""


def deck_text(name, temp, vin, code, root):
    flying = "\n".join(f".ic v(xdut.xcore.xs{stage}.tp)={0.73 * vin + 0.03:.4f} "
                       f"v(xdut.xcore.xs{stage}.bp)=0" for stage in range(5))
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, temp=temp, vin=vin, vout0=f"{1.73 * vin:.4f}",
                       vb0=f"{min(2 * vin - 0.05, VB_CEILING):.4f}", flying=flying, data=f"{name}.dat",
                       total=SETTLE_PERIODS + MEASURE_PERIODS, first_wait=FIRST_WAIT,
                       slack=SLACK, min_wait=MIN_WAIT, probe=PROBE, **bits)


def reading_figures(waves):
    """Ratio, VOUT peak to peak and temperature over the last MEASURE_PERIODS."""
    time = waves["time"]
    edges = rising_edges(time, waves["tap"], 0.5)
    if len(edges) < SETTLE_PERIODS + MEASURE_PERIODS + 1:
        raise MeasureError(f"{len(edges)} ring edges, {SETTLE_PERIODS + MEASURE_PERIODS + 1} "
                           "needed")
    start, end = periods_before(edges, edges[-1], MEASURE_PERIODS)
    ratio = average(time, waves["vout"], start, end) / average(time, waves["vin"], start, end)
    ripple = peak_to_peak(time, waves["vout"], start, end)
    return ratio, ripple, float(waves["celsius"][-1])


def parse_probe(lines):
    """The value that ngspice printed for PROBE."""
    for line in lines:
        name, _, value = line.partition("=")
        if value and "capacitance" in name.lower():
            try:
                return float(value.split()[0])
            except (ValueError, IndexError):
                break
    raise MeasureError(f"no value printed for {PROBE}")


class Bench:
    """Readings of one part, one ngspice run after the other."""

    def __init__(self, folder, root):
        self.folder = folder
        self.root = root
        self.count = 0
        self.log = []
        self.done = {}

    def run(self, temp, vin, code):
        # a reading repeated with the same deck text gives the same waveform, so it is not rerun
        # (at tt the check at 0.6 V is the search reading of the chosen code)
        key = (float(temp), float(vin), code)
        if key not in self.done:
            self.done[key] = self.simulate(temp, vin, code)
        return self.done[key]

    def simulate(self, temp, vin, code):
        name = f"reading{self.count:02d}"
        self.count += 1
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(name, temp, vin, code, self.root))
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True,
                                text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        lines = (result.stdout + result.stderr).splitlines()
        errors = [line for line in lines if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            shown = " | ".join((errors or [line for line in lines if "trim:" in line]
                                or lines)[-3:])
            raise ReadingError(f"{name} ({temp} C, {vin} V, code {code}): ngspice "
                               f"exit {result.returncode}: {shown}")
        try:
            waves = load_wrdata(os.path.join(self.folder, f"{name}.dat"), NAMES)
            ratio, ripple, celsius = reading_figures(waves)
            probe = parse_probe(lines)
        except MeasureError as error:
            raise ReadingError(f"{name}: {error}") from None
        self.log.append((name, temp, vin, code, ratio, ripple, celsius, probe))
        return ratio, ripple, celsius, probe


class Tester:
    """The tester interface of trim.procedure: a reading at 27 C and 0.6 V."""

    def __init__(self, bench):
        self.bench = bench
        self.first = None

    def read_ratio(self, code):
        ratio, _, celsius, probe = self.bench.run(TRIM_TEMP, TRIM_VIN, code)
        if self.first is None:
            self.first = (celsius, probe)
        return ratio


def check_figures(ratios, ripples):
    """ratio_min, ratio_max and ripple_mv over the readings at each VIN."""
    if sorted(ratios) != sorted(CHECK_VINS) or sorted(ripples) != sorted(CHECK_VINS):
        raise MeasureError("a VIN point has no reading")
    return {
        "ratio_min": min(ratios.values()),
        "ratio_max": max(ratios.values()),
        "ripple_mv": 1e3 * max(ripples.values()),
    }


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        return measure(folder)
    finally:
        write_record(folder, children_cpu())


def measure(folder):
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    bench = Bench(folder, os.getcwd())
    tester = Tester(bench)

    try:
        code, readings = choose_code(tester)
    except (TrimError, ReadingError) as error:
        if bench.log and bench.log[0][3] == NOMINAL_CODE:
            print(f"ratio_untrimmed = {bench.log[0][4]:.6g}")
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"ratio_untrimmed = {readings[NOMINAL_CODE]:.6g}")
    print(f"code = {code}")
    for tried, value in readings.items():
        print(f"reading_code{tried} = {value:.6g}")

    ratios, ripples, checks = {}, {}, []
    try:
        for vin in CHECK_VINS:
            ratios[vin], ripples[vin], celsius, probe = bench.run(corner_temp, vin, code)
            checks.append((celsius, probe))
        figures = check_figures(ratios, ripples)
    except (ReadingError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for vin in CHECK_VINS:
        label = f"{int(round(vin * 100)):03d}"
        print(f"ratio_vin{label} = {ratios[vin]:.6g}")
        print(f"ripple_vin{label}_mv = {ripples[vin] * 1e3:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    temp_trim, probe_trim = tester.first
    temp_check, probe_check = checks[0]
    print(f"temp_trim_c = {temp_trim:.6g}")
    print(f"temp_check_c = {temp_check:.6g}")
    print(f"unit_cap_trim_ff = {probe_trim * 1e15:.6g}")
    print(f"unit_cap_check_ff = {probe_check * 1e15:.6g}")
    print(f"readings = {bench.count}")

    # every run must differ in temperature, supply and code only
    temps = [entry[6] for entry in bench.log]
    wanted = [entry[1] for entry in bench.log]
    if any(abs(read - target) > 0.01 for read, target in zip(temps, wanted)):
        print(f"trim: temperatures read back {temps} instead of {wanted} C", file=sys.stderr)
        return 1
    probes = [entry[7] for entry in bench.log]
    if not all(math.isclose(value, probes[0], rel_tol=1e-9) for value in probes):
        print(f"trim: the unit capacitor reads {probes} F, so the mismatch draw was not kept",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
