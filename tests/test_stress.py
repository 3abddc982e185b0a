import numpy as np
import pytest

from measure import stress
from measure.stress import (NetlistError, devices_of, figures, load_waves, main, nodes_of,
                            write_node_script)
from measure.waves import MeasureError

BOOT = """\
.subckt boot VIN VSS g
xn g gate VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restore device
xc g lift sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; bootstrap
cw lift VSS 1f
.ends boot
"""

NETLIST = """\
* stress test deck
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
""" + BOOT + """\
vsrc vin 0 1
xdut vin 0 top boot
xp out top vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
save all
.endc
.end
"""

NODES = ["vin", "top", "out", "xdut.gate", "xdut.lift"]


def write_deck(tmp_path, text=NETLIST):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def write_waves(path, time, columns, names=None):
    names = names or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{value:.7e}" for value in values) + "\n")
    return path


def quiet(time):
    return {name: np.full_like(time, 0.5) for name in NODES}


def bump(time, centre, height):
    return height * np.exp(-((time - centre) / 1e-6) ** 2)


# NETLIST

def test_devices_and_hierarchical_nets(tmp_path):
    devices = {device.name: device for device in devices_of(write_deck(tmp_path))}
    assert set(devices) == {"xdut.xn", "xdut.xc", "xp"}
    assert dict(devices["xdut.xn"].nets) == {"d": "top", "g": "xdut.gate", "s": "vin", "b": "0"}
    assert dict(devices["xdut.xc"].nets) == {"c0": "top", "c1": "xdut.lift"}
    assert dict(devices["xp"].nets) == {"d": "out", "g": "top", "s": "vin", "b": "vin"}


def test_node_list_leaves_out_ground_and_bench(tmp_path):
    deck = write_deck(tmp_path)
    assert nodes_of(devices_of(deck)) == sorted(NODES)
    assert nodes_of(devices_of(deck, under="xdut.")) == ["top", "vin", "xdut.gate", "xdut.lift"]
    script = tmp_path / "nodes.cmd"
    assert write_node_script(deck, script, under="xdut.") == 4
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert lines[2] == "set stress_nodes = ( top vin xdut.gate xdut.lift )"


def test_relative_include_is_read(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "boot.spice").write_text(BOOT)
    deck = NETLIST.replace(BOOT, ".include cells/boot.spice\n")
    devices = devices_of(write_deck(tmp_path, deck), roots=[tmp_path])
    assert {device.name for device in devices} == {"xdut.xn", "xdut.xc", "xp"}


@pytest.mark.parametrize("change, message", [
    (("xp out top vin vin sky130", "xp out top vin sky130"), "takes 4 nets"),
    (("xdut vin 0 top boot", "xdut vin top boot"), "has 3 ports"),
    (("xdut vin 0 top boot", "xdut vin 0 top bot"), "unknown subcircuit"),
    (("w=1 l=0.15 ad=0.29", "w= l=0.15 ad=0.29"), "garbled parameter"),
    (("w=1 l=0.15 ad=0.29", "w=1 l=0.15 ad="), "garbled parameter"),
    (("xc g lift sky130", "xc g lift w=8 sky130"), "before a net"),
    (("vsrc vin 0 1", "qbad vin 0 1 npn"), "cannot read"),
    ((".ends boot", "* .ends boot"), "no .ends"),
    (("/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice", "missing.spice"),
     "not found"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    text = NETLIST.replace(*change)
    assert text != NETLIST
    with pytest.raises(NetlistError, match=message):
        devices_of(write_deck(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        devices_of(tmp_path / "run.sp")


# STRESS

def test_known_peak_and_pair(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    columns = quiet(time)
    columns["xdut.gate"] = 0.5 + bump(time, 7e-6, 2.2)
    values, ranked = figures(write_deck(tmp_path), write_waves(tmp_path / "stress.dat", time,
                                                                columns))
    # gate to bulk (ground) of the restore device peaks at 2.7 V
    assert values["vmax_v"] == pytest.approx(2.7, abs=1e-5)
    assert ranked[0].device.name == "xdut.xn"
    assert ranked[0].pair == ("g", "b")
    assert ranked[0].time == pytest.approx(7e-6, abs=1e-8)


@pytest.mark.parametrize("first, second", [(2.4, 1.6), (1.6, 2.4)])
def test_worst_device_either_order(tmp_path, first, second):
    time = np.linspace(0, 20e-6, 2001)
    columns = quiet(time)
    # MIM across top and xdut.lift; pfet drain to source across out and vin
    columns["xdut.lift"] = 0.5 - bump(time, 5e-6, first)
    columns["out"] = 0.5 + bump(time, 15e-6, second)
    values, ranked = figures(write_deck(tmp_path), write_waves(tmp_path / "stress.dat", time,
                                                                columns))
    assert values["vmax_v"] == pytest.approx(max(first, second), abs=1e-5)
    worst = "xdut.xc" if first > second else "xp"
    assert ranked[0].device.name == worst
    assert ranked[1].volts == pytest.approx(min(first, second), abs=1e-5)
    assert "d" in ranked[0].pair if worst == "xp" else ranked[0].pair == ("c0", "c1")


def test_negative_swing_counts(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    columns = quiet(time)
    columns["top"] = 0.5 - bump(time, 9e-6, 3.0)
    values, _ = figures(write_deck(tmp_path), write_waves(tmp_path / "stress.dat", time, columns))
    assert values["vmax_v"] == pytest.approx(3.0, abs=1e-5)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    columns = quiet(time)
    del columns["xdut.lift"]
    with pytest.raises(MeasureError, match="xdut.lift"):
        figures(write_deck(tmp_path), write_waves(tmp_path / "stress.dat", time, columns))


# WAVEFORM FILES

def test_waves_read_with_and_without_v(tmp_path):
    path = tmp_path / "stress.dat"
    path.write_text("time v(a) b\n0 1 2\n1e-6 3 4\n")
    waves = load_waves(path)
    assert list(waves) == ["time", "a", "b"]
    assert waves["b"][1] == 4


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time a\n", "fewer than two"),
    ("time a\n0 1\n", "fewer than two"),
    ("a time\n0 1\n1 2\n", "header"),
    ("time a\n0 1\n1e-6\n", "columns"),
    ("time a\n0 1\n1e-6 x\n", "not a number"),
    ("time a\n0 1\n1e-6 nan\n", "finite"),
    ("time a\n1e-6 1\n0 2\n", "falls"),
    ("time a a\n0 1 1\n1e-6 2 2\n", "twice"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "stress.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        load_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        load_waves(tmp_path / "stress.dat")


# POST SCRIPT

def test_post_prints_figure_and_device(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 2001)
    columns = quiet(time)
    columns["xdut.gate"] = 0.5 + bump(time, 7e-6, 2.2)
    write_deck(tmp_path)
    write_waves(tmp_path / "stress.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(stress, "DUT", "")
    assert main([]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert lines[0] == "vmax_v = 2.7"
    assert lines[1].startswith("stress worst device: xdut.xn ")
    assert " g-b: xdut.gate to 0, 2.700 V" in lines[1]
    # the MIM shares no pair of nets with the restore device, the pfet gate shares top
    listed = [line.split()[2] for line in lines if line.startswith("stress next:")]
    assert len(listed) == len(set(listed))


@pytest.mark.parametrize("remove", ["run.sp", "stress.dat"])
def test_post_fails_on_missing_file(tmp_path, monkeypatch, capsys, remove):
    time = np.linspace(0, 1e-6, 11)
    write_deck(tmp_path)
    write_waves(tmp_path / "stress.dat", time, quiet(time))
    (tmp_path / remove).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "vmax_v" not in capsys.readouterr().out


def test_post_fails_on_empty_waves(tmp_path, monkeypatch, capsys):
    write_deck(tmp_path)
    (tmp_path / "stress.dat").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "vmax_v" not in capsys.readouterr().out
