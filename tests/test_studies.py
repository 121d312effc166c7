import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def make(*args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


def test_every_setting_lands_in_the_deck():
    result = make("-n", "study-soft_ff_cold_plates")
    assert result.returncode == 0, result.stderr
    assert r's|^\.lib \(.*\) [a-z]*$|.lib \1 ff|' in result.stdout
    assert r's|^\.param vdd = .*|.param vdd = 1.95|' in result.stdout
    assert r's|^\.param gates = .*|.param gates = 0|' in result.stdout
    assert r'grep -q "^\.param gates = 0$"' in result.stdout


def test_temperature_setting():
    result = make("-n", "study-short_ff_hot_rest")
    assert result.returncode == 0, result.stderr
    assert r's|^\.temp .*|.temp 125|' in result.stdout


def test_unknown_study_fails():
    assert make("-n", "study-nosuch").returncode != 0


def test_setting_without_its_line_fails_before_simulation():
    run = "pytest_garbled"
    result = make(f"study-{run}", f"STUDY_{run}=core_startup nosuch=1")
    assert result.returncode != 0
    assert not (ROOT / "build" / "study" / run / "core_startup.out").exists()
