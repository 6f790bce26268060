import math

import numpy as np
import pytest

from hunt import bench, cli
from hunt.kit import HuntError
from hunt.sizer import biasgen

RESULTS = "tests/cases/biasgen_montecarlo.txt"
NETLIST = "netlists/biasgen.spice"
THREE = "tests/cases/biasgen_montecarlo_three.txt"
STUB = "tests/cases/biasgen_montecarlo_stub.spice"
HEADER_LINES = 8


def edited(tmp_path, change, source=RESULTS):
    lines = open(source).read().splitlines()
    change(lines)
    path = tmp_path / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def data_line(lines, corner, sample):
    return next(index for index, line in enumerate(lines) if line.split()[:2] == [corner, str(sample)])


# THE COMMITTED RESULTS
def test_the_committed_results_were_made_on_the_committed_netlist():
    found = biasgen.read_monte_carlo(RESULTS, NETLIST)
    assert list(found) == list(biasgen.MONTE_CARLO_CORNERS)
    for values in found.values():
        assert len(values) == 200
        assert np.isfinite(values).all() and (values > 0).all()


def test_the_committed_results_name_their_generator_and_netlist():
    lines = open(RESULTS).read().splitlines()
    assert lines[0] == biasgen.MONTE_CARLO_TITLE
    assert lines[1] == f"# netlist {NETLIST}"
    assert lines[2] == f"# sha256 {biasgen.netlist_hash(NETLIST)}"
    assert lines[3:7] == ["# samples 200", "# seeds 1 to 200", "# copies 1", "# output_drop 0.6"]


# REFUSALS
def test_a_netlist_with_one_character_changed_makes_the_results_stale(tmp_path):
    text = open(NETLIST).read()
    width = text.index(" w=") + 3
    changed = tmp_path / "biasgen.spice"
    changed.write_text(text[:width] + ("9" if text[width] != "9" else "8") + text[width + 1:])
    assert len(changed.read_text()) == len(text) and changed.read_text() != text
    with pytest.raises(HuntError, match=r"results are stale.*run 'make biasgen-montecarlo' to renew them"):
        biasgen.read_monte_carlo(RESULTS, changed)


def test_a_garbled_iout_is_refused(tmp_path):
    lines = open(RESULTS).read().splitlines()
    number = data_line(lines, "sf_cold", 17)

    def garble(lines):
        lines[number] = lines[number].replace(".", "x", 1)

    with pytest.raises(HuntError, match=rf"line {number + 1}: IOUT '\S+x\S*' is not a number"):
        biasgen.read_monte_carlo(edited(tmp_path, garble), NETLIST)


def test_a_missing_sample_is_refused(tmp_path):
    def drop(lines):
        del lines[data_line(lines, "ss_cold", 123)]

    with pytest.raises(HuntError, match="corner ss_cold has 199 samples, not the 200 of line 4"):
        biasgen.read_monte_carlo(edited(tmp_path, drop), NETLIST)


def test_a_repeated_sample_is_refused(tmp_path):
    lines = open(RESULTS).read().splitlines()
    first = data_line(lines, "ff_hot", 5)

    def repeat(lines):
        lines.append(lines[first])

    with pytest.raises(HuntError, match=rf"line {len(lines) + 1} repeats sample 5 of ff_hot, first on line {first + 1}"):
        biasgen.read_monte_carlo(edited(tmp_path, repeat), NETLIST)


@pytest.mark.parametrize("sample, refused", [(199, False), (200, True)])
def test_a_sample_index_past_the_header_is_refused(tmp_path, sample, refused):
    def renumber(lines):
        index = data_line(lines, "tt", 199)
        lines[index] = f"tt {sample} {lines[index].split()[2]}"

    path = edited(tmp_path, renumber)
    if refused:
        with pytest.raises(HuntError, match="sample '200' is not one of 0 to 199"):
            biasgen.read_monte_carlo(path, NETLIST)
    else:
        assert len(biasgen.read_monte_carlo(path, NETLIST)["tt"]) == 200


@pytest.mark.parametrize("line", range(1, HEADER_LINES + 1))
def test_a_missing_header_line_is_refused(tmp_path, line):
    def drop(lines):
        del lines[line - 1]

    with pytest.raises(HuntError, match=rf"results.txt: line {line} must be"):
        biasgen.read_monte_carlo(edited(tmp_path, drop), NETLIST)


def test_seeds_that_do_not_cover_the_samples_are_refused(tmp_path):
    def shorten(lines):
        lines[4] = "# seeds 1 to 199"

    with pytest.raises(HuntError, match="line 5 gives seeds 1 to 199, but 200 samples in runs of 1 take 200"):
        biasgen.read_monte_carlo(edited(tmp_path, shorten), NETLIST)


def test_a_file_with_no_sample_is_refused(tmp_path):
    def empty(lines):
        del lines[HEADER_LINES:]

    with pytest.raises(HuntError, match="no sample follows the header"):
        biasgen.read_monte_carlo(edited(tmp_path, empty), NETLIST)


def test_a_missing_file_or_netlist_is_refused(tmp_path):
    with pytest.raises(HuntError, match="cannot read the Monte Carlo results.*make biasgen-montecarlo"):
        biasgen.read_monte_carlo(tmp_path / "none.txt", NETLIST)
    with pytest.raises(HuntError, match="cannot read the netlist"):
        biasgen.read_monte_carlo(THREE, tmp_path / "none.spice")


# SUMMARY
def test_the_summary_by_hand():
    summary = biasgen.monte_carlo_summary(biasgen.read_monte_carlo(THREE, STUB))

    # tt 9, 10, 11 uA and ff_hot 12, 15, 12 uA
    assert summary["tt"]["mean"] == pytest.approx(10e-6)
    assert summary["tt"]["sigma"] == pytest.approx(math.sqrt((1 + 0 + 1) / 2) * 1e-6)
    assert summary["tt"]["spread"] == pytest.approx(0.1)
    assert summary["ff_hot"]["mean"] == pytest.approx(13e-6)
    assert summary["ff_hot"]["sigma"] == pytest.approx(math.sqrt((1 + 4 + 1) / 2) * 1e-6)
    assert summary["ff_hot"]["spread"] == pytest.approx(math.sqrt(3) / 13)


@pytest.mark.parametrize("count, refused", [(2, False), (1, True)])
def test_a_sigma_needs_two_samples(count, refused):
    values = {"tt": np.array([9e-6, 11e-6][:count])}
    if refused:
        with pytest.raises(HuntError, match="corner tt has 1 samples, and a sigma needs two"):
            biasgen.monte_carlo_summary(values)
    else:
        assert biasgen.monte_carlo_summary(values)["tt"]["sigma"] == pytest.approx(math.sqrt(2) * 1e-6)


def test_a_mean_at_or_below_zero_is_refused():
    with pytest.raises(HuntError, match="mean IOUT of 0 A"):
        biasgen.monte_carlo_summary({"tt": np.array([-1e-6, 1e-6])})


# WRITER
def test_written_results_read_back(tmp_path):
    found = {"ss_cold": np.array([8.123456789e-6, 7.5e-6, 9.0e-6]), "tt": np.array([10.0e-6, 10.5e-6, 9.87654321e-6])}
    path = tmp_path / "results.txt"
    path.write_text(biasgen.monte_carlo_text(STUB, biasgen.netlist_hash(STUB), found, 3, 0.6))
    assert path.read_text().splitlines()[HEADER_LINES:HEADER_LINES + 2] == ["ss_cold 0 8.12346", "ss_cold 1 7.50000"]
    back = biasgen.read_monte_carlo(path, STUB)
    assert list(back) == ["ss_cold", "tt"]
    for name, values in found.items():
        assert back[name] == pytest.approx(values, rel=1e-6)


def test_the_writer_refuses_a_short_corner_or_a_failed_sample():
    made_on = biasgen.netlist_hash(STUB)
    with pytest.raises(HuntError, match="corner tt has 2 samples, not 3"):
        biasgen.monte_carlo_text(STUB, made_on, {"tt": np.array([1e-5, 1e-5])}, 3, 0.6)
    with pytest.raises(HuntError, match="corner tt sample 1: IOUT is nan"):
        biasgen.monte_carlo_text(STUB, made_on, {"tt": np.array([1e-5, math.nan, 1e-5])}, 3, 0.6)


# RUNNER
def test_the_deck_carries_each_corners_resistor_level():
    decks = {name: biasgen.mismatch_deck(NETLIST, bench.corner_by_name(name), 3, 2, 0.6)
             for name in ("tt", "ss_cold", "sf_cold", "ff_hot")}
    assert 'parameters_res_high.spice"' in decks["ss_cold"]
    assert 'parameters_res_low.spice"' in decks["ff_hot"]
    for name in ("tt", "sf_cold"):
        assert "parameters_res_" not in decks[name] and "rescap/" not in decks[name]
    for deck in decks.values():
        assert ".option seed=3" in deck


def test_the_runner_refuses_a_repeated_or_missing_corner(tmp_path):
    tt = bench.corner_by_name("tt")
    with pytest.raises(HuntError, match="corner tt is asked for more than once"):
        biasgen.monte_carlo(NETLIST, [tt, bench.corner_by_name("ff_hot"), tt], 2, tmp_path, 0.6)
    with pytest.raises(HuntError, match="at least one corner"):
        biasgen.monte_carlo(NETLIST, [], 2, tmp_path, 0.6)
    with pytest.raises(HuntError, match="at least one sample, not 0"):
        biasgen.iout_samples(NETLIST, tt, 0, tmp_path, 0.6)
    assert not any(tmp_path.iterdir())


def test_every_run_reads_the_copy_taken_before_the_runs(tmp_path, monkeypatch):
    netlist = tmp_path / "biasgen.spice"
    netlist.write_text(open(NETLIST).read())
    before = biasgen.netlist_hash(netlist)
    read = []

    def renewed_during_the_run(path, corner, samples, folder, drop, seed, batch):
        read.append(path)
        netlist.write_text(netlist.read_text() + "* renewed\n")
        return np.full(samples, 1e-5)

    monkeypatch.setattr(biasgen, "iout_samples", renewed_during_the_run)
    corners = [bench.corner_by_name(name) for name in ("tt", "ff_hot")]
    made_on, found = biasgen.monte_carlo(netlist, corners, 2, tmp_path / "runs", 0.6)
    assert made_on == before != biasgen.netlist_hash(netlist)
    assert read == [tmp_path / "runs" / "netlist.spice"] * 2
    assert list(found) == ["tt", "ff_hot"]


def test_the_command_writes_nothing_when_the_netlist_changed_during_the_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(biasgen, "monte_carlo", lambda *arguments, **options: ("0" * 64, {"tt": np.full(2, 1e-5)}))
    assert cli.main(["montecarlo", "biasgen", "-o", str(tmp_path / "out.txt"), "--samples", "2"]) == 2
    assert "changed during the runs" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_an_unreadable_netlist_is_refused_before_any_run(tmp_path):
    with pytest.raises(HuntError, match="cannot read the netlist"):
        biasgen.monte_carlo(tmp_path / "none.spice", [bench.corner_by_name("tt")], 2, tmp_path / "runs", 0.6)


def test_the_command_refuses_another_block_or_an_unknown_corner(tmp_path, capsys):
    assert cli.main(["montecarlo", "cdu", "-o", str(tmp_path / "out.txt")]) == 2
    assert "know the block biasgen, not 'cdu'" in capsys.readouterr().err
    assert cli.main(["montecarlo", "biasgen", "-o", str(tmp_path / "out.txt"), "--corners", "tt", "nowhere"]) == 2
    assert "no corner named nowhere" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()
