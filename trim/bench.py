"""Trim bench: the production procedure on ngspice, then the trimmed ratio over VIN.

Session A runs at 27 C, VIN = 0.6 V and 1 uA whatever the corner's temperature,
and chooses the code. Session B runs at the corner's temperature with that code
held and steps VIN through 0.45, 0.6 and 1.0 V. Both sessions read one deck text
apart from its .temp line, so a mismatch sample draws the same values in both.
"""
import math
import os
import sys

import numpy as np

from measure.waves import MeasureError, average, last_periods, load_wrdata, rising_edges
from trim.procedure import TrimError, choose_code
from trim.session import Session, SessionError

TRIM_TEMP = 27.0
TRIM_VIN = 0.6
CHECK_VINS = (0.6, 0.45, 1.0)
START_TIME = 120e-6
START_PERIODS = 4        # ring periods before the first period measurement
SETTLE_PERIODS = 2       # one comparator period after each change
WINDOW_PERIODS = 8       # four comparator periods measured
PROBE = "@c.xdut.xdivider.xct1.c1[capacitance]"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

DECK = """* realift trim session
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

* TRIM pins driven from VOUT; vtb0..vtb2 hold the code bits
vtb0 tb0 0 0
vtb1 tb1 0 0
vtb2 tb2 0 1
btrim0 trim0x 0 v=v(vout)*v(tb0)
btrim1 trim1x 0 v=v(vout)*v(tb1)
btrim2 trim2x 0 v=v(vout)*v(tb2)
rtrim0 trim0x trim0 10k
rtrim1 trim1x trim1 10k
rtrim2 trim2x trim2 10k

xdut vin vout 0 trim0 trim1 trim2 realift

btap tap 0 v=v(xdut.tapa)/max(v(vin),0.1)
btemp celsius 0 v=temper

ipreset 0 vpreset 1u
xpreset vpreset vpreset 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vpctl pctl 0 pwl(0 1 20u 1 21u 0)
spreset vpreset xdut.vcon pctl 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(vout)={vout0} v(xdut.vb)={vb0} v(xdut.xcore.l0)=0 v(xdut.xcore.l1)={vin}
{flying}
.end
"""


def deck_text(temp, root):
    flying = "\n".join(f".ic v(xdut.xcore.xs{stage}.tp)={0.73 * TRIM_VIN + 0.03:.4f} "
                       f"v(xdut.xcore.xs{stage}.bp)=0" for stage in range(5))
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, temp=temp, vin=TRIM_VIN, vout0=1.73 * TRIM_VIN,
                       vb0=2 * TRIM_VIN - 0.05, flying=flying)


class NgspiceTester:
    """The tester interface of trim.procedure, on one ngspice session."""

    def __init__(self, folder, name, temp, root):
        self.folder = folder
        self.data = os.path.join(folder, f"{name}.dat")
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(temp, root))
        self.session = Session(deck, folder)
        # the preset switch lets go of VCON at 21 us; the first periods after it are not used
        self.session.run("save v(vin) v(vout) v(tap) v(celsius)",
                         f"stop when time > {START_TIME}", "tran 0.2u 1", "delete all")
        self.now = START_TIME
        self.advance_periods(START_PERIODS)

    def waves(self):
        self.session.run(f"wrdata {self.data} v(vin) v(vout) v(tap) v(celsius)")
        return load_wrdata(self.data, ["vin", "vout", "tap", "celsius"])

    def period(self):
        waves = self.waves()
        edges = rising_edges(waves["time"], waves["tap"], 0.5)
        start, end = last_periods(edges, 2)
        return (end - start) / 2

    def advance(self, seconds):
        self.now += seconds
        self.session.run(f"stop when time > {self.now:.9e}", "resume", "delete all")

    def advance_periods(self, count):
        # a stopped ring has no period, so step a fixed time until edges appear
        for _ in range(50):
            waves = self.waves()
            if len(rising_edges(waves["time"], waves["tap"], 0.5)) > count:
                return
            self.advance(50e-6)
        raise MeasureError("the ring did not run")

    def settled_window(self):
        period = self.period()
        self.advance(SETTLE_PERIODS * period)
        self.advance(WINDOW_PERIODS * period * 1.05)
        waves = self.waves()
        edges = rising_edges(waves["time"], waves["tap"], 0.5)
        start, end = last_periods(edges, WINDOW_PERIODS)
        return waves, start, end

    def set_code(self, code):
        self.session.run(*(f"alter vtb{bit} dc={(code >> bit) & 1}" for bit in range(3)))

    def read_ratio(self, code):
        self.set_code(code)
        waves, start, end = self.settled_window()
        time = waves["time"]
        return average(time, waves["vout"], start, end) / average(time, waves["vin"], start, end)

    def read_vin(self, vin):
        self.session.run(f"alter vsrc dc={vin}")
        self.advance_periods(0)
        waves, start, end = self.settled_window()
        time = waves["time"]
        inside = (time >= start) & (time <= end)
        ratio = average(time, waves["vout"], start, end) / average(time, waves["vin"], start, end)
        return ratio, float(np.ptp(waves["vout"][inside]))

    def temperature(self):
        waves = self.waves()
        return float(waves["celsius"][-1])

    def probe(self):
        lines = self.session.run(f"print {PROBE}")
        for line in lines:
            if "=" in line and "capacitance" in line.lower():
                return float(line.split("=")[1])
        raise SessionError(f"no value for {PROBE}")

    def close(self):
        self.session.close()


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    root = os.getcwd()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    try:
        tester = NgspiceTester(folder, "trim_a", TRIM_TEMP, root)
        code, readings = choose_code(tester)
        temp_a, probe_a = tester.temperature(), tester.probe()
        tester.close()

        tester = NgspiceTester(folder, "trim_b", corner_temp, root)
        tester.set_code(code)
        ratios, ripples = {}, {}
        for vin in CHECK_VINS:
            ratios[vin], ripples[vin] = tester.read_vin(vin)
        temp_b, probe_b = tester.temperature(), tester.probe()
        tester.close()
    except (TrimError, MeasureError, SessionError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"ratio_untrimmed = {readings[4]:.6g}")
    print(f"code = {code}")
    for tried, value in readings.items():
        print(f"reading_code{tried} = {value:.6g}")
    for vin in CHECK_VINS:
        print(f"ratio_vin{int(round(vin * 100)):03d} = {ratios[vin]:.6g}")
        print(f"ripple_vin{int(round(vin * 100)):03d}_mv = {ripples[vin] * 1e3:.6g}")
    print(f"ratio_min = {min(ratios.values()):.6g}")
    print(f"ratio_max = {max(ratios.values()):.6g}")
    print(f"ripple_mv = {max(ripples.values()) * 1e3:.6g}")
    print(f"temp_trim_c = {temp_a:.6g}")
    print(f"temp_check_c = {temp_b:.6g}")
    print(f"unit_cap_trim_ff = {probe_a * 1e15:.6g}")
    print(f"unit_cap_check_ff = {probe_b * 1e15:.6g}")

    # the two sessions must differ in temperature only
    if abs(temp_a - TRIM_TEMP) > 0.01 or abs(temp_b - corner_temp) > 0.01:
        print(f"trim: session temperatures {temp_a} and {temp_b} C are not "
              f"{TRIM_TEMP} and {corner_temp} C", file=sys.stderr)
        return 1
    if not math.isclose(probe_a, probe_b, rel_tol=1e-9):
        print(f"trim: the unit capacitor reads {probe_a} and {probe_b} F, so the mismatch "
              "draw was not kept", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
