import copy
import json
import pathlib
import subprocess
import sys

import pytest

from kulpumpsizer import design, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "negpump.json"


def raw():
    return json.loads(DESIGN.read_text())


def run_cli(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "kulpumpsizer", *args],
        cwd=ROOT, capture_output=True, text=True, env=env,
    )


def test_sized_design_loads():
    loaded = design.load(DESIGN)
    assert 2 * loaded["flying"]["units"] == loaded["flying"]["rows"] * loaded["flying"]["columns"]
    assert loaded["output"]["units"] == loaded["output"]["rows"] * loaded["output"]["columns"]
    assert loaded["switches"]["MPA"]["device"] == "pfet_01v8"


def test_core_netlist_devices():
    text = netlist.core(design.load(DESIGN))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    names = [line.split()[0] for line in lines]
    assert names == ["XCA", "XCB", "XMPA", "XMPB", "XMNA", "XMNB",
                     "XCPA", "XCPB", "XCNA", "XCNB", "XMCPA", "XMCPB", "XMCNA", "XMCNB"]
    units = design.load(DESIGN)["flying"]["units"]
    assert f"XCA NA TA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m={units}" in lines
    # two fingers of 6 um in A A B B: A has the left end column as its source
    assert ("XMPA NA GPA VSS VSS sky130_fd_pr__pfet_01v8 W=6 L=0.3"
            " ad=0.84 as=1.275 pd=6.28 ps=9.425 m=2") in lines
    assert ".subckt negpump_core VDD VSS VNEG TA TB SPA SPB SNA SNB" in text


@pytest.mark.parametrize("change", [
    lambda d: d.pop("flying"),
    lambda d: d["flying"].update(unit_um=40.005),
    lambda d: d["flying"].update(rows="4"),
    lambda d: d["flying"].update(columns=d["flying"]["columns"] + 1),
    lambda d: d["oscillator"].update(stages=4),
    lambda d: d.pop("oscillator"),
    lambda d: d.pop("output"),
    lambda d: d["output"].update(columns=d["output"]["columns"] + 1),
    lambda d: d["switches"]["MNA"].update(w_um=0.8, fingers=2),
    lambda d: d["switches"]["MNA"].update(device="pfet_01v8"),
    lambda d: d["switches"]["MPA"].update(l_um=0.149),
    lambda d: d["coupling"]["CPA"].update(w_um=float("nan")),
    lambda d: d["coupling"]["CNA"].update(l_um=0.995),
    lambda d: d.update(stages=True),
    lambda d: d["switches"]["MPB"].update(w_um=28.0),
    lambda d: d["switches"]["MPA"].update(w_um=28.0),
    lambda d: d["clamps"]["MCNA"].update(l_um=0.35),
    lambda d: d["clamps"]["MCNB"].update(l_um=0.35),
])
def test_bad_values_raise(change):
    data = copy.deepcopy(raw())
    change(data)
    with pytest.raises(design.DesignError):
        design.validate(data)


def test_limits_just_inside_pass():
    data = copy.deepcopy(raw())
    data["flying"]["unit_um"] = 40.0
    for name in ("MNA", "MNB"):
        data["switches"][name].update(w_um=0.84, fingers=2)
    for name in ("MPA", "MPB"):
        data["switches"][name]["l_um"] = 0.15
    data["coupling"]["CNA"]["l_um"] = 1.0
    design.validate(data)


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_garbled_file_writes_nothing(tmp_path, command):
    bad = tmp_path / "negpump.json"
    bad.write_text(DESIGN.read_text()[:-40])
    out = tmp_path / "out"
    result = run_cli(command, "--design", str(bad), "--out", str(out))
    assert result.returncode == 2
    assert "not valid JSON" in result.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_missing_kit_writes_nothing(tmp_path, command):
    data = raw()
    data["kit"] = "nokit"
    path = tmp_path / "negpump.json"
    path.write_text(json.dumps(data))
    out = tmp_path / "out"
    result = run_cli(command, "--design", str(path), "--out", str(out))
    assert result.returncode == 2
    assert "kit 'nokit' not found" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_unset_kit_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(design.DesignError, match="PDK_ROOT"):
        design.kit_path("sky130A")


def test_missing_design_file(tmp_path):
    with pytest.raises(design.DesignError, match="can't read"):
        design.load(tmp_path / "absent.json")
