# ------------------------------------------------------------------------------------------
# test_results.py  the README's results table from run folders written by the test
# ------------------------------------------------------------------------------------------
import pytest

from orange_lift import results

SPECS = """
[[spec]]
name = "ripple"
figure = "startup.ripple_mvpp"
max = 75
unit = "mV"

[[spec]]
name = "headroom"
figure = "clockloss.vout_vin_min_v"
min = -0.3
unit = "V"

[[spec]]
name = "match"
figure = "match.err_mv"
max = 25
unit = "mV"
samples = 4
statistic = "3sigma"

[[spec]]
name = "spread"
figure = "match.err_mv"
stretch = true
unit = "mV"
samples = 4
statistic = "sigma"
"""


def write_run(root, bench, folder, text):
    path = root / bench / folder
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


@pytest.fixture
def runs(tmp_path):
    specs = tmp_path / "specs.toml"
    specs.write_text(SPECS)
    spec_dir = tmp_path / "spec"
    # unequal values in both orders: the worst must be picked whichever comes first
    write_run(spec_dir, "startup", "typical_iload_0.0005_vdd_1.08", "ripple_mvpp = 40\n")
    write_run(spec_dir, "startup", "typical_iload_0.0005_vdd_1.32", "ripple_mvpp = 99.5\n")
    write_run(spec_dir, "startup", "slow_iload_0.0005_vdd_1.08", "ripple_mvpp = 80\n")
    write_run(spec_dir, "startup", "slow_iload_0.0005_vdd_1.32", "ripple_mvpp = 30\n")
    write_run(spec_dir, "startup", "fast_iload_0.0005_vdd_1.32", "note: stopped\n")
    write_run(spec_dir, "clockloss", "typical_iload_0.0005_vdd_1.2", "vout_vin_min_v = -0.07\n")
    for seed, value in enumerate((-10.0, 10.0, -10.0, 10.0)):
        write_run(spec_dir, "match", f"typical_sample_{seed}", f"err_mv = {value}\n")
    return specs, spec_dir


def rows(specs, spec_dir):
    table = results.table([specs], spec_dir, "a test")
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in table.splitlines()
            if line.startswith("| ") and not line.startswith("| row")}


def test_worst_per_corner_and_marks(runs):
    found = rows(*runs)
    typical, slow, slow_hot, fast = found["ripple"][3:7]
    assert typical == "99.5 *"
    assert slow == "80 *"
    assert slow_hot == "-"
    assert fast == "n/m at 1"


def test_lone_min_takes_the_lowest(runs):
    assert rows(*runs)["headroom"][3] == "-0.07"


def test_three_sigma_about_the_mean(runs):
    # mean 0, sample sigma 11.547: mean + 3 sigma = 34.64, outside 25
    assert rows(*runs)["match"][3] == "34.64 *"


def test_sigma_row_says_so(runs):
    # a spread is no bound on one seed: the row's name says what the figure is
    assert rows(*runs)["spread, sigma over 4 seeds (stretch)"][3] == "11.55"


def test_missing_spec_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.table([tmp_path / "none.toml"], tmp_path, "a test")


def test_command_bench_figure_and_its_source(tmp_path):
    specs = tmp_path / "specs.toml"
    specs.write_text('[[spec]]\nname = "loop"\nfigure = "model.loop_pm_deg"\nmin = 45\nunit = "deg"\n'
                     '[[spec]]\nname = "agree"\nfigure = "line.line_err_pct"\nmax = 30\n')
    spec_dir = tmp_path / "spec"
    for bench, text in (("model", "loop_pm_deg = 52.5\n"), ("line", "line_err_pct = 41\n")):
        path = spec_dir / bench / "fast_iload_0.0005_vdd_1.2"
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    found = rows(specs, spec_dir)
    assert found["loop"][6] == "52.5" and found["loop"][7] == "model |"
    assert found["agree"][6] == "41 *" and found["agree"][7] == "model against schematic |"


def test_source_follows_the_simulated_core(tmp_path):
    specs = tmp_path / "specs.toml"
    specs.write_text('[[spec]]\nname = "mean"\nfigure = "startup.vout_mean_v"\nmin = 2.45\n'
                     '[[spec]]\nname = "agree"\nfigure = "line.line_err_pct"\nmax = 30\n')
    spec_dir = tmp_path / "spec"
    for bench, text, point in (("startup", "vout_mean_v = 2.5\n", "typical_iload_0.0001_vdd_1.08"),
                               ("startup", "vout_mean_v = 2.49\n", "slow_iload_0.0001_vdd_1.08"),
                               ("line", "line_err_pct = 12\n", "typical_iload_0.0005_vdd_1.2")):
        path = spec_dir / bench / point
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
        (path / "cells.spice").write_text("* The cells of bench x\n* power_core, extracted by the project\n")
    found = rows(specs, spec_dir)
    assert found["mean"][-1] == "extracted core |"
    assert found["agree"][-1] == "model against extracted core |"
    (spec_dir / "startup" / "slow_iload_0.0001_vdd_1.08" / "cells.spice").write_text("* power_core\n")
    found = rows(specs, spec_dir)
    assert found["mean"][-1] == "extracted core in 1 of 2 runs |"


def test_a_bench_s_runs_come_from_the_folder_that_holds_them(runs, tmp_path):
    specs, spec_dir = runs
    other = tmp_path / "other"
    write_run(other, "clockloss", "typical_iload_0.0005_vdd_1.2", "vout_vin_min_v = -0.2\n")
    write_run(other, "late", "slow_iload_0.0005_vdd_1.08", "t_settle_us = 5.5\n")
    with open(specs, "a") as file:
        file.write('[[spec]]\nname = "late"\nfigure = "late.t_settle_us"\nmax = 8\nunit = "us"\n')
    found = {line.split(" | ")[0].strip("| "): line.split(" | ")
             for line in results.table([specs], [spec_dir, other], "a test").splitlines()
             if line.startswith("| ") and not line.startswith("| row")}
    assert found["headroom"][3] == "-0.07"
    assert found["late"][3:7] == ["-", "5.5", "-", "-"]
