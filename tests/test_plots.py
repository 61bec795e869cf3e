# ------------------------------------------------------------------------------
# test_plots.py : datasheet curves, layout scale and crossings page
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import datasheet_plots  # noqa: E402
import plot_layout  # noqa: E402
import provenance  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"

TRANSISTORS = {"enable_to_data_ns": 950.0, "energy_pj": 100.0, "wl_to_data_ns": 5.0, "stack_settle_ns": 40.0}
MODEL = {"model_latency_ns": 950.19, "model_error_pct": 0.02, "model_energy_pj": 110.0,
         "model_wl_to_data_ns": 4.5, "model_bias_settle_ns": 50.0}


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def run_case(name, extra=None, comparison=None, skip=None):
    """A run folder with six harvests whose post printed the given figures."""
    runs = CASES / name
    shutil.rmtree(runs, ignore_errors=True)
    figures = {**TRANSISTORS, **MODEL, **(extra or {})}
    for drop in skip or ():
        figures.pop(drop)
    for corner in datasheet_plots.CORNERS:
        for sample in datasheet_plots.SAMPLES:
            folder = runs / "spec" / "harvest" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            lines = ["bits row  0: 0101", "model figures: real-number model with the sequencer RTL"]
            lines += [f"{name} = {value}" for name, value in figures.items()]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
            compared = comparison or {name: figures[name] for name in ("enable_to_data_ns", "energy_pj")
                                      if name in figures}
            (folder / "model_comparison.txt").write_text(
                f"# corner {corner} seed {sample}\n" + "".join(f"{name} {value}\n" for name, value in compared.items()))
    return runs


def test_errors_are_relative_to_the_transistors():
    errors = datasheet_plots.compared_errors(run_case("known"))
    assert [value for _, _, value in errors["energy per harvest"]] == pytest.approx([10.0] * 6)
    assert [value for _, _, value in errors["wordline to data"]] == pytest.approx([10.0] * 6)
    assert [value for _, _, value in errors["bias settling"]] == pytest.approx([25.0] * 6)
    assert [value for _, _, value in errors["harvest latency"]] == pytest.approx([0.02] * 6)
    assert len({(corner, sample) for corner, sample, _ in errors["energy per harvest"]}) == 6


@pytest.fixture
def one_harvest(monkeypatch):
    monkeypatch.setattr(datasheet_plots, "CORNERS", ("tt",))
    monkeypatch.setattr(datasheet_plots, "SAMPLES", (1,))


def test_printed_row_figure_replaces_the_computed_pair(one_harvest):
    errors = datasheet_plots.compared_errors(run_case("row_printed", {"model_energy_pct": 3.0,
                                                                     "model_vdda_ramp_pct": 7.0}))
    assert "energy per harvest" not in errors
    assert [value for _, _, value in errors["energy"]] == pytest.approx([3.0])
    assert [value for _, _, value in errors["vdda ramp"]] == pytest.approx([7.0])


def test_post_and_comparison_that_disagree_fail(one_harvest):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.compared_errors(run_case("disagree", comparison={"energy_pj": 101.0}))


@pytest.mark.parametrize("missing", ["model_energy_pj", "stack_settle_ns", "model_error_pct"])
def test_missing_figure_fails(missing, one_harvest):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.compared_errors(run_case(f"missing_{missing}", skip=[missing]))


def test_missing_harvest_folder_fails(one_harvest, monkeypatch):
    runs = run_case("no_fast_hot")
    monkeypatch.setattr(datasheet_plots, "CORNERS", ("tt", "fast_hot"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.compared_errors(runs)


# ------------------------------------------------------------------------------
# Layout scale bar
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("span, length", [(62.2, 10), (130.0, 20), (49.9, 5), (3.0, 1), (12000.0, 1000)])
def test_scale_bar_is_a_round_length_within_a_fifth(span, length):
    assert plot_layout.bar_length(span) == length


# ------------------------------------------------------------------------------
# Crossings page
# ------------------------------------------------------------------------------
def test_table_columns_hold_their_widest_cell():
    lines = crossings.table(["Figure", "Value"], [["full_current_ua", "0.02182"], ["errors", "0"]])
    rule = lines[0].split("  ")
    assert [len(part) for part in rule] == [len("full_current_ua"), len("0.02182")]
    assert lines[3].startswith("full_current_ua  0.02182")


def test_loads_reads_ideal_capacitors_and_kit_passives():
    folder = CASES / "loads"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block.spice").write_text(".subckt block a b\nxr a b sub rhigh w=0.5u l=10u\n.ends block\n")
    (folder / "deck.sp").write_text("deck\n.include block.spice\n* cwire x 0 99f\ncbl bl 0 20f\n"
                                    "cwl wl 0 0.018p\nxb bl wl block\n.end\n")
    values, passives = crossings.loads(folder / "deck.sp")
    assert sorted(values) == pytest.approx([18.0, 20.0])
    assert passives == ["rhigh"]


def test_commit_is_named():
    assert provenance.commit().startswith("commit ")
