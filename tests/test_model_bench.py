# ---------------------------------------------------------------------------
# test_model_bench.py   parameter and figure code of the model bench
# ---------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wane_slope.codes import dnl_inl

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model)


# crossings and delays
def test_crossing_counts_ramp_step_plus_drop_minus_offset():
    assert model.crossing_clocks(0.080, 0.040) == pytest.approx(144.0)
    assert model.crossing_clocks(0.080, 0.0) == pytest.approx(224.0)


def test_flip_delay_is_flip_minus_crossing():
    flip = model.RAMP_FROM_S + (144.0 + 3.0) * model.CLOCK_S
    assert model.flip_delay(flip, 0.080, 0.040) == pytest.approx(3.0)
    # an offset of the wrong sign moves the delay by 160 clocks
    assert model.flip_delay(flip, 0.080, -0.040) == pytest.approx(-157.0)


def test_delay_points_sorted_by_crossing_in_both_orders():
    expected = [(100.0, 3.0), (300.0, 2.0), (900.0, 1.0)]
    assert model.delay_points([100.0, 300.0, 900.0], [3.0, 2.0, 1.0]) == expected
    assert model.delay_points([900.0, 100.0, 300.0], [1.0, 3.0, 2.0]) == expected


def test_delay_plusargs_name_each_point():
    arguments = model.delay_plusargs("main", [(100.0, 3.0), (300.0, 2.5), (900.0, 1.0)])
    assert "+main_at1=300.000000" in arguments
    assert "+main_delay2=1.000000" in arguments
    assert len(arguments) == 6


@pytest.mark.parametrize("crossings, delays", [
    ([10.0, 20.0], [1.0, 2.0]),
    ([10.0, 20.0, 30.0], [1.0, 2.0]),
    ([10.0, 10.0, 30.0], [1.0, 2.0, 3.0]),
    ([10.0, float("nan"), 30.0], [1.0, 2.0, 3.0]),
])
def test_delay_points_refuse_bad_input(crossings, delays):
    with pytest.raises(ValueError):
        model.delay_points(crossings, delays)


# code density
def _ideal_sweep(per_code, width=None):
    first, last = -2.0, 1030.0
    samples = int(round((last - first) * per_code))
    levels = first + (np.arange(samples) + 0.5) * (last - first) / samples
    edges = np.arange(1, 1024, dtype=float)
    if width is not None:
        edges = width(edges)
    codes = np.searchsorted(edges, levels, side="right")
    return levels, codes, first, last


def test_density_of_an_ideal_converter_gives_its_edges():
    levels, codes, first, last = _ideal_sweep(8)
    transitions = model.density_transitions(levels, codes, first, last)
    assert transitions.size == 1023
    assert np.max(np.abs(transitions - np.arange(1, 1024))) <= 1.0 / 8 + 1e-9
    linearity = dnl_inl(transitions)
    assert abs(linearity.worst_dnl) <= 0.13
    assert abs(linearity.worst_inl) <= 0.13


def test_density_sees_one_wide_code():
    # code 500 is 1.5 LSB wide, its neighbour 0.5 LSB
    def widen(edges):
        edges = edges.copy()
        edges[500] += 0.5
        return edges
    levels, codes, first, last = _ideal_sweep(8, widen)
    linearity = dnl_inl(model.density_transitions(levels, codes, first, last))
    assert linearity.dnl[499] == pytest.approx(0.5, abs=0.13)
    assert linearity.dnl[500] == pytest.approx(-0.5, abs=0.13)
    assert linearity.worst_dnl == pytest.approx(0.5, abs=0.13) or \
        linearity.worst_dnl == pytest.approx(-0.5, abs=0.13)


def test_density_reads_a_missing_code_as_dnl_of_minus_one():
    levels, codes, first, last = _ideal_sweep(8)
    codes = np.where(codes == 300, 301, codes)
    linearity = dnl_inl(model.density_transitions(levels, codes, first, last))
    assert linearity.dnl[299] == pytest.approx(-1.0)
    assert linearity.worst_dnl == pytest.approx(-1.0)


def test_density_of_an_offset_converter_starts_at_its_lowest_code():
    levels, codes, first, last = _ideal_sweep(8)
    transitions = model.density_transitions(levels, np.minimum(codes + 8, 1023), first, last)
    assert transitions.size == 1023 - 8
    assert transitions[0] == pytest.approx(1.0, abs=0.13)


@pytest.mark.parametrize("change", ["outside", "fraction", "length", "falling", "narrow"])
def test_density_refuses_garbled_input(change):
    levels, codes, first, last = _ideal_sweep(4)
    codes = codes.astype(float)
    if change == "outside":
        levels = levels.copy()
        levels[0] = first - 1.0
    elif change == "fraction":
        codes[10] += 0.5
    elif change == "length":
        codes = codes[:-1]
    elif change == "falling":
        first, last = last, first
    else:
        codes = np.minimum(codes, 2.0)
    with pytest.raises(ValueError):
        model.density_transitions(levels, codes, first, last)


def test_density_names_a_stuck_converter():
    levels, codes, first, last = _ideal_sweep(4)
    with pytest.raises(model.TooFewCodes):
        model.density_transitions(levels, np.full_like(codes, 1023), first, last)
    with pytest.raises(model.TooFewCodes):
        model.density_transitions(levels, np.minimum(codes, 2), first, last)


# toggles
def test_toggle_cut_known_answer_and_order():
    assert model.toggle_cut_pct(297, 1283) == pytest.approx(76.851, abs=1e-3)
    assert model.toggle_cut_pct(1283, 297) < 0


def test_toggle_cut_refuses_no_ungated_toggles():
    with pytest.raises(ValueError):
        model.toggle_cut_pct(10, 0)


def test_toggle_share_known_answer_and_order():
    assert model.toggle_share_pct(294, 1176) == pytest.approx(25.0)
    assert model.toggle_share_pct(588, 1176) == pytest.approx(50.0)
    assert model.toggle_share_pct(1176, 294) == pytest.approx(400.0)


@pytest.mark.parametrize("low, full", [(294, 0), (-1, 1176), (0, -5)])
def test_toggle_share_refuses_bad_counts(low, full):
    with pytest.raises(ValueError):
        model.toggle_share_pct(low, full)


def test_toggle_share_of_the_model_log():
    log = ("toggles_gated = 294\ntoggles_ungated = 1280\n"
           "toggles_full_pair = 1176\ntoggles_lr_pair = 294\n")
    share = model.toggle_share_pct(model.one_figure(log, "toggles_lr_pair"),
                                   model.one_figure(log, "toggles_full_pair"))
    assert share == pytest.approx(25.0)
    with pytest.raises(ValueError):
        model.one_figure("toggles_full_pair = 1176\n", "toggles_lr_pair")


# decks and logs
def test_deck_body_drops_the_title_and_fixes_paths(tmp_path):
    text = "bench title\n.include benches/pixel.spice\n.param charge    = 0.44f\nR1 a b 1k\n"
    body = model.deck_body(text, tmp_path, charge_fc=0.2)
    assert "bench title" not in body
    assert f".include {tmp_path / 'benches/pixel.spice'}" in body
    assert ".param charge    = 0.2f" in body
    assert "R1 a b 1k" in body


def test_deck_body_sets_the_tran_stop(tmp_path):
    body = model.deck_body("title\ntran 2n 12.05u\n", tmp_path, stop="26u")
    assert "tran 2n 26u" in body
    with pytest.raises(ValueError):
        model.deck_body("title\nop\n", tmp_path, stop="26u")


def test_deck_body_swaps_whole_lines_and_refuses_a_missing_one(tmp_path):
    text = "title\nlet main_from = t_rep + 19 * 20n\n"
    swaps = (("let main_from = t_rep + 19 * 20n", "let main_from = t_rep"),)
    assert "let main_from = t_rep\n" in model.deck_body(text, tmp_path, swaps=swaps)
    with pytest.raises(ValueError):
        model.deck_body("title\nop\n", tmp_path, swaps=swaps)


def test_deck_body_refuses_a_deck_without_charge(tmp_path):
    with pytest.raises(ValueError):
        model.deck_body("title\nR1 a b 1k\n", tmp_path, charge_fc=0.2)
    with pytest.raises(ValueError):
        model.deck_body("", tmp_path)


def test_one_figure_reads_exactly_one_value():
    assert model.one_figure("t_main              =  7.6e-06\n", "t_main") == pytest.approx(7.6e-6)
    with pytest.raises(ValueError):
        model.one_figure("t_main = 1\nt_main = 2\n", "t_main")
    with pytest.raises(ValueError):
        model.one_figure("t_rep = 1\n", "t_main")
    with pytest.raises(ValueError):
        model.one_figure("t_main = nan\n", "t_main")


def test_figures_of_reads_every_value_and_refuses_none():
    assert model.figures_of("samples = 8\nsamples = 8\n", "samples") == [8.0, 8.0]
    with pytest.raises(ValueError):
        model.figures_of("first_v = 1\n", "samples")


# column steps at the flips
def test_preamp_steps_read_the_column_at_each_flip():
    log = ("reset_level         =  1.003000e+00\n"
           "col_at_main         =  7.630000e-01\n"
           "col_at_rep          =  7.640000e-01\n")
    main_step, rep_step = model.preamp_steps(log)
    assert main_step == pytest.approx(0.240)
    assert rep_step == pytest.approx(0.239)


def test_preamp_steps_refuse_a_missing_level():
    with pytest.raises(ValueError):
        model.preamp_steps("reset_level = 1.0\ncol_at_main = 0.8\n")


def test_deck_body_reads_in_a_named_include(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/part.spice").write_text(
        "* part\n.include benches/pixel.spice\ntran 2n 25.6u\nlet main_from = t_rep + 19 * 20n\n")
    text = "title\n.param charge = 0.44f\n.include benches/part.spice\n.end\n"
    swaps = (("let main_from = t_rep + 19 * 20n", "let main_from = t_rep"),)
    body = model.deck_body(text, tmp_path, charge_fc=2.6, stop="12u", swaps=swaps,
                           inline=("benches/part.spice",))
    lines = body.splitlines()
    assert lines == [".param charge = 2.6f", "* part",
                     f".include {tmp_path / 'benches/pixel.spice'}", "tran 2n 12u",
                     "let main_from = t_rep", ".end"]


def test_deck_body_leaves_other_includes_and_refuses_a_missing_part(tmp_path):
    text = "title\n.include benches/part.spice\n"
    body = model.deck_body(text, tmp_path)
    assert f".include {tmp_path / 'benches/part.spice'}" in body
    with pytest.raises(ValueError):
        model.deck_body(text, tmp_path, inline=("benches/part.spice",))


def test_window_swaps_add_the_column_at_both_flips(tmp_path):
    body = model.deck_body((ROOT / model.WINDOW_DECK).read_text(), ROOT,
                           charge_fc=model.TOP_CHARGE, stop="25.6u", swaps=model.WINDOW_SWAPS,
                           inline=(model.WINDOW_BODY,))
    assert "meas tran col_at_main find v(col) at=$&t_main" in body
    assert "meas tran col_at_rep find v(col) at=$&t_rep" in body
    assert "let main_from = t_rep\n" in body


# the model's toggles mode: a follower and a skipped row never count
def test_model_pair_toggles(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = tmp_path / "column_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build)]
                   + [str(ROOT / source) for source in model.MODEL_SOURCES],
                   check=True, capture_output=True, text=True)
    log = model.run_model(["+noise_v=0", "+mode=toggles", f"+drop_v={model.MID_SCALE_V:.6e}"],
                          tmp_path, build)
    gated = model.one_figure(log, "toggles_gated")
    assert gated > 0
    assert model.one_figure(log, "toggles_full_pair") == 4 * gated
    assert model.one_figure(log, "toggles_lr_pair") == gated
