# ---------------------------------------------------------------------------
# test_mismatch.py : 40-sample mismatch against a Pelgrom hand calculation
# ---------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from arorampbias import gmid, kit, netlist, ngspice, spec
from arorampbias.cells import rampsink

import design_case

ROOT    = Path(__file__).resolve().parents[1]
POINT   = ROOT / kit.DEFAULT_POINT
INCLUDE = ".include $ROOT/build/netlist/bench_bias.spice"
SAMPLES = 40
FIGURES = ("out12_pct", "out23_pct", "out34_pct", "out41_pct", "ramp1_pct", "bound_pct")

# A 40-sample sigma lies within about 11 % of the true one (one sigma), so
# 20 % passes a right figure and catches a factor of sqrt(2)
TOLERANCE = 0.2


def sample(folder, seed, cell, bias, bench):
    models = ngspice.kit_models()
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit(models))
    (folder / "rampsink.spice").write_text(cell)
    (folder / "bench_bias.spice").write_text(bias)
    title, rest = bench.split("\n", 1)
    header = (f".lib {models / 'sky130.lib.spice'} tt_mm\n.temp 27\n.option seed={seed}\n"
              ".param vdd = 1.2\n.include rampsink.spice\n")
    rest = rest.replace(INCLUDE, ".include bench_bias.spice").replace("$ROOT", str(ROOT))
    (folder / "deck.sp").write_text(f"{title}\n{header}{rest}")
    return ngspice.run("deck.sp", folder, FIGURES, f"mismatch sample {seed}")


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    """The mismatch bench on the schematic cell, tt_mm at 27 C, seeds 1 to 40."""
    point = design_case.design()
    cell, bias = netlist.cell_netlist(rampsink, point), netlist.bench_bias(point)
    bench = (ROOT / "benches" / "rampsink" / "mismatch.sp").read_text()
    assert bench.count(INCLUDE) == 1
    base = tmp_path_factory.mktemp("mismatch")
    tasks = {seed: (sample, (base / f"seed{seed}", seed, cell, bias, bench)) for seed in range(1, SAMPLES + 1)}
    results = ngspice.run_all(tasks, max(1, (os.cpu_count() or 2) - 1))
    return {name: np.array([results[seed][name] for seed in sorted(results)]) for name in FIGURES}


def hand_sigma(units_a, units_b):
    """Pelgrom sigma (%) of the current ratio of two branches of units_a and units_b units, 27 C.

    sigma = gm/I_D A_VT sqrt(1/(units_a WL) + 1/(units_b WL)), with the kit's
    per-device constant and gm/I_D of the unit from the device table.
    """
    point = design_case.design()
    sizes = point["rampsink"]
    text = (ngspice.kit_models() / "continuous" / "models_global.spice").read_text()
    avt = float(re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([0-9.eE+-]+)", text).group(1))
    area = sizes["unit_w"] * sizes["unit_l"]
    unit_a = point["array"]["unit_ua"] * 1e-6
    gm_id = gmid.load("nfet_01v8_lvt").lookup("GM_ID", L=sizes["unit_l"], VDS=0.2, ID_W=unit_a / sizes["unit_w"],
                                               temp=27)
    return 100 * gm_id * avt * math.sqrt(1 / (units_a * area) + 1 / (units_b * area))


def test_output_pair_sigma_against_pelgrom(draws):
    # two 0.5 uA units an output; the four output pairs pooled
    counts = rampsink.unit_counts(design_case.design())
    sigma = np.mean([np.std(draws[name], ddof=1) for name in ("out12_pct", "out23_pct", "out34_pct", "out41_pct")])
    assert sigma == pytest.approx(hand_sigma(counts["output"], counts["output"]), rel=TOLERANCE)


def test_ramp_sigma_against_pelgrom(draws):
    # four units of the ramp sink against the two of output 1
    counts = rampsink.unit_counts(design_case.design())
    sigma = np.std(draws["ramp1_pct"], ddof=1)
    assert sigma == pytest.approx(hand_sigma(counts["ramp"], counts["output"]), rel=TOLERANCE)


def test_samples_are_drawn_apart(draws):
    # fixed seeds that each draw their own mismatch, centred near zero
    assert len(set(np.round(draws["out12_pct"], 6))) == SAMPLES
    assert abs(np.mean(draws["out12_pct"])) < 3 * np.std(draws["out12_pct"], ddof=1) / math.sqrt(SAMPLES)
