import pytest

from loading import ROOT, load

results = load("results_table", ROOT / "doc" / "results_table.py")

CONFIGURATION = """
[[spec]]
name = "ripple"
figure = "ripple.shift_c"
max = 0.25
unit = "C"

[[spec]]
name = "low"
figure = "linearity.out_min_v"
min = 0.25
unit = "V"
samples = 8

[[spec]]
name = "reading"
figure = "channel.reading_error_c"
max = 2
corners = ["tt"]
at = {temp = [-40, 125]}
"""


def write(tmp_path, values):
    configuration = tmp_path / "pitmon.toml"
    configuration.write_text(CONFIGURATION)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return configuration, path


def lines(tmp_path, values):
    configuration, path = write(tmp_path, values)
    return {line.split()[0]: line for line in results.table([configuration], [path]).splitlines()[3:-1]}


def test_figures_go_under_their_corners(tmp_path):
    found = lines(tmp_path, ["ripple,tt,0.043,C,x", "ripple,ss_cold,0.078,C,x", "ripple,ff_hot,0.135,C,x",
                             "low,tt sample 1,0.31,V,x", "reading,tt temp=-40,0.013,C,x",
                             "reading,tt temp=125,0.056,C,x"])
    assert found["ripple"].split()[-3:] == ["0.043", "0.078", "0.135"]
    assert "at most 0.25 C" in found["ripple"]
    assert "0.013 (temp=-40), 0.056 (temp=125)" in found["reading"]


@pytest.mark.parametrize("order", [("0.31", "0.29"), ("0.29", "0.31")])
def test_a_lower_limit_takes_the_lowest_sample(tmp_path, order):
    found = lines(tmp_path, [f"low,tt sample {index},{value},V,x" for index, value in enumerate(order, 1)])
    assert "0.29, worst of 2 samples" in found["low"]


@pytest.mark.parametrize("order", [("0.043", "0.19"), ("0.19", "0.043")])
def test_an_upper_limit_takes_the_highest_sample(tmp_path, order):
    configuration, path = write(tmp_path, [f"ripple,tt sample {index},{value},C,x"
                                           for index, value in enumerate(order, 1)])
    assert "0.19, worst of 2 samples" in results.table([configuration], [path])


def test_a_row_without_figures_is_not_run_at_its_corners_only(tmp_path):
    found = lines(tmp_path, [])
    assert found["ripple"].count("not run") == 3
    assert found["reading"].count("not run") == 1


def test_garbled_number_fails(tmp_path):
    configuration, path = write(tmp_path, ["ripple,tt,0.0x43,C,x"])
    with pytest.raises(results.TableError, match="not a number"):
        results.table([configuration], [path])


def test_unknown_corner_fails(tmp_path):
    configuration, path = write(tmp_path, ["ripple,ss_hot,0.043,C,x"])
    with pytest.raises(results.TableError, match="unknown corner"):
        results.table([configuration], [path])


def test_missing_values_file_fails(tmp_path):
    configuration, _ = write(tmp_path, [])
    assert results.main(["--run", str(configuration), str(tmp_path / "none.csv"), "--commit", "abc",
                         str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_output_names_its_run(tmp_path):
    configuration, path = write(tmp_path, ["ripple,tt,0.043,C,x"])
    assert results.main(["--run", str(configuration), str(path), "--commit", "abc1234", str(tmp_path / "out.rst")]) == 0
    assert (tmp_path / "out.rst").read_text().startswith(".. written by doc/results_table.py")
    assert "abc1234" in (tmp_path / "out.rst").read_text().splitlines()[0]


def test_a_row_with_samples_runs_at_tt_only(tmp_path):
    found = lines(tmp_path, ["low,tt sample 1,0.31,V,x"])
    assert "not run" not in found["low"]


WORST = """
[[spec]]
name = "index_tt"
figure = "monitor.n_index"
min = -0.3
max = 0.3

[[spec]]
name = "index_ss"
figure = "monitor.n_index"
max = -0.7

[[spec]]
name = "absent"
figure = "monitor.p_index"
min = 0.7
"""


def worst_lines(tmp_path, values):
    configuration = tmp_path / "corner_monitor.toml"
    configuration.write_text(WORST)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return {line.split()[0]: line for line in results.worst_table(configuration, path).splitlines()[3:-1]}


@pytest.mark.parametrize("order", [(0.1, -0.25), (-0.25, 0.1)])
def test_worst_of_a_window_is_nearest_either_bound(tmp_path, order):
    found = worst_lines(tmp_path, [f"index_tt,tt temp={index},{value},,x" for index, value in enumerate(order)])
    assert "-0.25" in found["index_tt"].split()
    assert found["index_tt"].split()[-1] == "2"


@pytest.mark.parametrize("order", [(-1.1, -0.89), (-0.89, -1.1)])
def test_worst_of_an_upper_limit_is_the_highest(tmp_path, order):
    found = worst_lines(tmp_path, [f"index_ss,ss_high temp={index},{value},,x" for index, value in enumerate(order)])
    assert "-0.89" in found["index_ss"].split()


def test_worst_names_its_point_and_marks_a_row_not_run(tmp_path):
    found = worst_lines(tmp_path, ["index_ss,ss_high iref_scale=0.97 temp=125,-0.9,,x"])
    assert "ss_high iref_scale=0.97 temp=125" in found["index_ss"]
    assert "not run" in found["absent"]


def test_worst_refuses_a_garbled_number(tmp_path):
    with pytest.raises(results.TableError):
        worst_lines(tmp_path, ["index_ss,ss_high,-0.9x,,x"])
