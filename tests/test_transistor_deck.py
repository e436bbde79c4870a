"""transistor_deck: the text a whole-converter bench runs, and its fallback replacements."""

import pytest

from orange_lift import model


def write(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_root_filled_and_stdcell_include_dropped(tmp_path):
    deck = write(tmp_path, "title\n.include $ROOT/spice/a.spice\n.include sg13g2_stdcell.spice\n"
                           ".options gmin=1e-10 xtrtol=7\n.end\n")
    text = model.transistor_deck(deck, params=["vdd", "iload"])
    assert f".include {model.ROOT}/spice/a.spice" in text
    assert "sg13g2_stdcell" not in text
    assert "xtrtol=7" in text


def test_fallback_replacement_applied_once(tmp_path):
    deck = write(tmp_path, "title\n.options xtrtol=7\n.end\n")
    assert ".options xtrtol=1\n" in model.transistor_deck(deck, [("xtrtol=7", "xtrtol=1")], params=["vdd", "iload"])


def test_fallback_that_does_not_match_is_an_error(tmp_path):
    deck = write(tmp_path, "title\n.options gmin=1e-10\n.end\n")
    with pytest.raises(model.BenchError):
        model.transistor_deck(deck, [("xtrtol=7", "xtrtol=1")], params=["vdd", "iload"])


def test_header_parameters_win_over_the_deck_s_own(tmp_path):
    deck = write(tmp_path, "title\n.param iload=5e-4 line_step=0 t_up={2*1u}\n.param vdd=1\n.end\n")
    text = model.transistor_deck(deck, params=["vdd", "iload"])
    assert "iload" not in text and "vdd" not in text
    assert ".param line_step=0 t_up={2*1u}" in text


def test_image_under_a_path_with_capitals_is_copied_beside_the_deck(tmp_path):
    source = tmp_path / "Checkout" / "cal_ctrl.vvp"
    source.parent.mkdir()
    source.write_text("image")
    run = tmp_path / "run"
    run.mkdir()
    text = f'.model m d_cosim simulation="ivlng" sim_args=["{source}" "+x=1"]\n'
    assert model.case_safe_images(text, run) == \
        '.model m d_cosim simulation="ivlng" sim_args=["cal_ctrl.vvp" "+x=1"]\n'
    assert (run / "cal_ctrl.vvp").read_text() == "image"
    lower = '.model m d_cosim sim_args=["/work/main/build/cal_ctrl.vvp"]\n'
    assert model.case_safe_images(lower, run) == lower
