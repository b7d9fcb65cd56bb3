# ---------------------------------------------------------------------------
# test_ngspice.py : batch runs and their printed figures
# ---------------------------------------------------------------------------

import re

import pytest

from arorampbias import ngspice

DECK = """* figures
V1 a 0 {volts}
R1 a 0 1k
.control
op
let amps = -i(v1) * 1e3
echo "current_ma = $&amps"
{more}
.endc
.end
"""


def _deck(tmp_path, volts="2", more=""):
    (tmp_path / "deck.sp").write_text(DECK.replace("{volts}", volts).replace("{more}", more))
    return "deck.sp"


def test_run_reads_a_figure_against_ohms_law(tmp_path):
    # 2 V across 1 kOhm is 2 mA
    figures = ngspice.run(_deck(tmp_path), tmp_path, ["current_ma"], "case")
    assert figures["current_ma"] == pytest.approx(2.0, rel=1e-9)
    assert (tmp_path / "ngspice.log").is_file()


def test_run_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.run(_deck(tmp_path), tmp_path, ["current_ma", "voltage_v"], "case")


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(_deck(tmp_path, volts="{nonsense}"), tmp_path, ["current_ma"], "case")


def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run("absent.sp", tmp_path, ["current_ma"], "case")


@pytest.mark.parametrize("text", ["", "x = 1\n", "current_ma = nan\n", "current_ma = abc\n",
                                  "current_ma = 1\ncurrent_ma = 2\n"])
def test_read_figures_refuses_garbled_output(text):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_figures(text, ["current_ma"], "case")


def test_check_log_points_at_the_fault():
    with pytest.raises(ngspice.NgspiceError, match="timestep too small"):
        ngspice.check_log("line one\ndoAnalyses: timestep too small\n", "case")


def test_check_log_names_the_faulting_line_after_blank_lines():
    with pytest.raises(ngspice.NgspiceError, match="Error: measure a_time"):
        ngspice.check_log("line one\n\n\nError: measure a_time out of interval\n", "case")


def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = "* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    figures = ngspice.run("deck.sp", tmp_path, ["threads"], "case")
    assert figures["threads"] == 1


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def test_kit_models_finds_the_combined_library():
    folder = ngspice.kit_models()
    assert (folder / "sky130.lib.spice").is_file()
    text = ngspice.spiceinit(folder)
    assert text.endswith("\nset num_threads=1\nset norefvalue\n")


def test_kit_models_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT is not set"):
        ngspice.kit_models()


def test_kit_models_in_an_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match=r"sky130\.lib\.spice is missing"):
        ngspice.kit_models()


def test_kit_models_without_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on the PATH"):
        ngspice.kit_models()


def test_run_all_returns_every_key():
    tasks = {key: (pow, (key, 2)) for key in (3, 1, 2)}
    assert ngspice.run_all(tasks, 2) == {3: 9, 1: 1, 2: 4}


def test_run_all_raises_the_first_failure():
    tasks = {"good": (abs, (-1,)), "bad": (int, ("not a number",))}
    with pytest.raises(ValueError, match="not a number"):
        ngspice.run_all(tasks, 2)


# ---------------------------------------------------------------------------
# Log check
# ---------------------------------------------------------------------------

# One message of ngspice 45 for each pattern of the log check, as its
# binary holds the text. Each deck echoes its message after a good figure,
# so ngspice ends with exit code 0 and only the log check can refuse it.
MESSAGES = {
    "error":                     "Error: measure t1 when(WHEN) : out of interval",
    "fatal":                     "Fatal: Pclm = -1 is not positive.",
    "aborted":                   "tran simulation(s) aborted",
    "timestep too small":        "doAnalyses: TRAN: Timestep too small; trouble with node b",
    "singular matrix":           "Warning: singular matrix: check node b",
    "failed!":                   "meas tran t1 when v(a)=5 failed!",
    "undefined parameter":       "Undefined parameter [nosuch]",
    "cannot compute substitute": "Cannot compute substitute",
    "unable to open":            "Unable to open file missing.raw: No such file or directory.",
}


def test_each_message_meets_one_pattern_only():
    for pattern, message in MESSAGES.items():
        hits = [other for other in MESSAGES if other.rstrip("!") in message.lower()]
        assert hits == [pattern], message
        assert ngspice.LOG_FAULTS.search(message)
    assert len(MESSAGES) == ngspice.LOG_FAULTS.pattern.count("|") + 1


@pytest.mark.parametrize("pattern", sorted(MESSAGES))
def test_run_refuses_each_logged_fault_after_a_good_figure(tmp_path, pattern):
    deck = _deck(tmp_path, more=f"echo \"{MESSAGES[pattern]}\"")
    with pytest.raises(ngspice.NgspiceError, match=r"ngspice reports a fault: " + re.escape(MESSAGES[pattern])):
        ngspice.run(deck, tmp_path, ["current_ma"], "case")
    assert "current_ma = 2" in (tmp_path / "ngspice.log").read_text()


# Decks that make ngspice print the fault itself, each ending with exit 0
# and a printed figure
FLOATING_NODE = """* floating node
V1 a 0 1
R1 a 0 1k
C1 b c 1p
R2 c 0 1k
.control
op
let amps = -i(v1) * 1e3
echo "current_ma = $&amps"
.endc
.end
"""

FAILED_MEASURE = """* measure out of its interval
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
let amps = -i(v1)[0] * 1e3
echo "current_ma = $&amps"
meas tran t1 when v(a)=5
.endc
.end
"""


@pytest.mark.parametrize("deck, fault", [(FLOATING_NODE, "Warning: singular matrix:  check node b"),
                                         (FAILED_MEASURE, "Error: measure  t1  when(WHEN) : out of interval")])
def test_run_refuses_a_fault_that_ngspice_prints_with_exit_zero(tmp_path, deck, fault):
    (tmp_path / "deck.sp").write_text(deck)
    with pytest.raises(ngspice.NgspiceError, match=re.escape(fault)):
        ngspice.run("deck.sp", tmp_path, ["current_ma"], "case")
    assert "current_ma = 1" in (tmp_path / "ngspice.log").read_text()


# ---------------------------------------------------------------------------
# Hung runs
# ---------------------------------------------------------------------------

ENDLESS = """* endless control loop
V1 a 0 1
R1 a 0 1k
.control
let k = 0
while 1
  let k = k + 1
end
.endc
.end
"""


def test_hung_run_is_stopped_by_its_guard(tmp_path):
    (tmp_path / "deck.sp").write_text(ENDLESS)
    with pytest.raises(ngspice.NgspiceError, match=r"case: ngspice was still running after 2 s and was stopped"):
        ngspice.simulate("deck.sp", tmp_path, "case", guard_s=2)
