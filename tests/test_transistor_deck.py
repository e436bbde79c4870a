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


def failed_run(monkeypatch, tmp_path, log_text):
    """run_converter on a deck whose ngspice run failed with the given log."""
    deck = tmp_path / "startup_tran.sp"
    deck.write_text("title\n.end\n")
    deck.with_suffix(".log").write_text(log_text)

    def failing(*args, **kwargs):
        raise model.BenchError("ngspice startup: tran simulation(s) aborted")
    monkeypatch.setattr(model, "run_ngspice", failing)
    return deck


def test_stop_in_the_run_gives_its_time(monkeypatch, tmp_path):
    deck = failed_run(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small; time = "
                      "9.07732e-06, timestep = 2.5e-22: cause unrecorded.\n")
    assert model.run_converter(deck, "startup") == pytest.approx(9.07732e-06)


def test_missing_operating_point_is_its_own_error(monkeypatch, tmp_path):
    deck = failed_run(monkeypatch, tmp_path, "Error: Transient op failed, timestep too small\n"
                      "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with "
                      "node \"vin_l\"\n")
    with pytest.raises(model.NoOperatingPoint):
        model.run_converter(deck, "startup")


def test_stop_without_time_or_operating_point_message_fails(monkeypatch, tmp_path):
    deck = failed_run(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(model.BenchError) as caught:
        model.run_converter(deck, "startup")
    assert not isinstance(caught.value, model.NoOperatingPoint)


def test_klu_replacement_matches_the_startup_deck():
    text = (model.ROOT / "benches" / "startup.sp").read_text()
    assert text.count(model.KLU[0]) == 1


STEPPING = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Note: Starting source stepping\n")


def ngspice_log(monkeypatch, tmp_path, log_text):
    """run_ngspice on a deck whose ngspice exits 0 and writes the given log."""
    deck = tmp_path / "startup_tran.sp"
    deck.write_text("title\n.end\n")

    class Done:
        returncode = 0

    def fake(args, cwd, stdout, **kwargs):
        stdout.write(log_text)
        return Done()
    monkeypatch.setattr(model.subprocess, "run", fake)
    return deck


def test_operating_point_by_source_stepping(monkeypatch, tmp_path):
    deck = ngspice_log(monkeypatch, tmp_path, STEPPING + "Note: Source stepping completed\n")
    assert "completed" in model.run_ngspice(deck, "startup", stepping=True)


def test_operating_point_by_transient_op(monkeypatch, tmp_path):
    deck = ngspice_log(monkeypatch, tmp_path, STEPPING + "Warning: source stepping failed\n"
                       "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert "finished" in model.run_ngspice(deck, "startup", stepping=True)


def test_no_operating_point_when_every_method_failed(monkeypatch, tmp_path):
    deck = ngspice_log(monkeypatch, tmp_path, STEPPING + "Warning: source stepping failed\n")
    with pytest.raises(model.BenchError):
        model.run_ngspice(deck, "startup", stepping=True)


def chain(monkeypatch, tmp_path, stops):
    """run_with_fallback on a deck whose runs stop at the given times (None runs to the end)."""
    source = write(tmp_path, "title\n.options method=trap xmu=0.4 klu xtrtol=7\n"
                             ".control\ntran 0.2n 10u\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    decks = []
    monkeypatch.setattr(model, "folder", lambda: run)
    monkeypatch.setattr(model, "header_params", lambda: {"vdd", "iload"})
    monkeypatch.setattr(model, "signoff_deck", lambda path, text, cells=False: (path.write_text(text), path)[1])

    def run_converter(deck, name):
        decks.append(deck.read_text())
        return stops[len(decks) - 1]

    monkeypatch.setattr(model, "run_converter", run_converter)
    fallbacks = [(model.GEAR, model.GEAR_LABEL), ([("xtrtol=7", "xtrtol=1")], "trtol 1")]
    return decks, lambda: model.run_with_fallback(source, "startup", fallbacks, lambda: {"ok": 1})


def test_each_stop_adds_the_next_fallback_to_those_before(monkeypatch, tmp_path, capsys):
    decks, run = chain(monkeypatch, tmp_path, [4.2e-6, 6.1e-6, None])
    assert run() == {"ok": 1}
    assert len(decks) == 3
    assert "method=trap xmu=0.4" in decks[0] and "xtrtol=7" in decks[0]
    assert "method=gear" in decks[1] and "xtrtol=7" in decks[1]
    assert "method=gear" in decks[2] and "xtrtol=1" in decks[2]
    notes = capsys.readouterr().out
    assert "stopped at 4.200 us" in notes and "stopped at 6.100 us" in notes


def test_a_run_to_the_end_takes_no_fallback(monkeypatch, tmp_path):
    decks, run = chain(monkeypatch, tmp_path, [None])
    assert run() == {"ok": 1}
    assert len(decks) == 1


def test_a_stop_after_the_last_fallback_is_an_error(monkeypatch, tmp_path):
    decks, run = chain(monkeypatch, tmp_path, [1e-6, 2e-6, 3e-6])
    with pytest.raises(model.measure.MeasureError, match="3.000 us"):
        run()
    assert len(decks) == 3
