import json

import pytest

from hunt import cli, compare
from hunt.kit import HuntError


def lines(cases, name):
    return (cases / name).read_text().splitlines()


def edit(text, row, place, value):
    """TEXT with the value of ROW at PLACE replaced."""
    found = [index for index, line in enumerate(text) if line.startswith(f"{row},{place},")]
    assert len(found) == 1
    fields = text[found[0]].split(",")
    fields[2] = str(value)
    return text[:found[0]] + [",".join(fields)] + text[found[0] + 1:]


def drop(text, words):
    return [line for line in text if words not in line]


def write_case(tmp_path, cases, schematic=None, extracted=None, figures=None, report=None, pending="", wires=None):
    """Input files in TMP_PATH from the committed base case, with some of them changed."""
    paths = {name: tmp_path / name for name in ("schematic.csv", "extracted.csv", "report.json", "pending",
                                                "wires.csv")}
    for name, text in (("schematic", schematic), ("extracted", extracted), ("wires", wires)):
        text = lines(cases, f"compare_{name}.csv") if text is None else text
        paths[f"{name}.csv"].write_text("".join(line + "\r\n" for line in text))
    data = report or json.loads((cases / "compare_report.json").read_text())
    data["figures"].update(figures or {})
    paths["report.json"].write_text(json.dumps(data))
    paths["pending"].write_text(pending)
    return paths


def run(paths, output):
    return cli.main(["compare", "biasgen", "--report", str(paths["report.json"]), "--extracted",
                     str(paths["extracted.csv"]), "--schematic", str(paths["schematic.csv"]), "--pending",
                     str(paths["pending"]), "--wires", str(paths["wires.csv"]), "-o", str(output)])


def result(paths):
    return compare.compare(paths["report.json"], paths["extracted.csv"], paths["schematic.csv"], paths["wires.csv"])


# BASE CASE
def test_base_case_is_met_and_tabled(cases, tmp_path, capsys):
    output = tmp_path / "out" / "biasgen.md"
    assert cli.main(["compare", "biasgen", "--report", str(cases / "compare_report.json"),
                     "--extracted", str(cases / "compare_extracted.csv"),
                     "--schematic", str(cases / "compare_schematic.csv"),
                     "--pending", str(cases / "compare_pending"), "--wires", str(cases / "compare_wires.csv"),
                     "-o", str(output)]) == 0
    text = output.read_text()
    assert text in capsys.readouterr().out
    assert "| tt | IOUT (uA) | 10.000 | 10.100 | +1.0% |" in text
    assert "| ss_cold | supply current (uA) | 20.400 | 20.800 | +2.0% |" in text
    assert "| sf_cold | start-up, 1m ramp (us) | 0.000 | 0.100 | +10.0% |" in text
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold"):
        for ramp in ("1u", "10u", "100u", "1m"):
            assert f"| {corner} | start-up, {ramp} ramp (us) |" in text
    assert "iref_mc" not in text and "sample" not in text
    assert "IOUT at tt is 10.000 uA on the schematic and 10.100 uA extracted, 1.0% apart" in text
    assert "start-up at sf_cold" in text
    assert "| tt | IOUT (uA) | 10.000 | 10.050 | +0.5% |" in text
    assert "| tt | supply current (uA) | 23.600 | 20.100 | -14.8% |" in text
    assert "IOUT at tt with wire and contact resistance is 10.000 uA on the schematic and 10.050 uA extracted, " \
           "0.5% apart against 2% at most: met" in text


def test_time_step():
    assert compare.time_step_us(compare.ramp_seconds("1m", "case")) == pytest.approx(1.0)
    assert compare.time_step_us(compare.ramp_seconds("10u", "case")) == pytest.approx(0.1)
    assert compare.time_step_us(compare.ramp_seconds("1u", "case")) == pytest.approx(0.1)


# LIMIT EDGES
@pytest.mark.parametrize("iout, met", [(10.199, True), (10.201, False), (9.801, True), (9.799, False)])
def test_iout_edge(cases, tmp_path, capsys, iout, met):
    extracted = edit(lines(cases, "compare_extracted.csv"), "iref", "tt", iout)
    output = tmp_path / "biasgen.md"
    assert run(write_case(tmp_path, cases, extracted=extracted), output) == (0 if met else 2)
    assert output.is_file()
    if not met:
        error = capsys.readouterr().err
        assert f"IOUT at tt is 10.000 uA on the schematic and {iout:.3f} uA extracted, 2.0% apart" in error
        assert "hunt:compare:biasgen:iref_tt is not in" in error


@pytest.mark.parametrize("iout, met", [(10.199, True), (10.201, False), (9.801, True), (9.799, False)])
def test_iout_with_wire_resistance_edge(cases, tmp_path, capsys, iout, met):
    wires = edit(lines(cases, "compare_wires.csv"), "iref", "tt", iout)
    assert run(write_case(tmp_path, cases, wires=wires), tmp_path / "biasgen.md") == (0 if met else 2)
    if not met:
        error = capsys.readouterr().err
        assert f"IOUT at tt with wire and contact resistance is 10.000 uA on the schematic and {iout:.3f} uA " \
               "extracted, 2.0% apart" in error
        assert "hunt:compare:biasgen:iref_tt_wires is not in" in error


def test_pending_wires_row_with_the_figure_passes(cases, tmp_path, capsys):
    wires = edit(lines(cases, "compare_wires.csv"), "iref", "tt", 9.38)
    pending = "hunt:compare:biasgen:iref_tt_wires  6.2% under the schematic's IOUT, in R1's heads\n"
    assert run(write_case(tmp_path, cases, wires=wires, pending=pending), tmp_path / "biasgen.md") == 0
    assert "every miss stands in" in capsys.readouterr().out


@pytest.mark.parametrize("text, words", [
    (None, "cannot read the wire-resistance figures"),
    ([], "garbled wire-resistance file, its header"),
    (["row,where,value,unit"], "garbled wire-resistance file, its header"),
    (["row,where,value,unit,netlist", "iref,tt,10.05,uA,layout"], "no line of row supply_current at tt"),
    (["row,where,value,unit,netlist", "supply_current,tt,20.1,uA,layout"], "no line of row iref at tt"),
    (["row,where,value,unit,netlist", "iref,ss_cold,10.05,uA,layout", "supply_current,tt,20.1,uA,layout"],
     "is not iref or supply_current at tt"),
    (["row,where,value,unit,netlist", "iref,tt,10.05,uA,schematic", "supply_current,tt,20.1,uA,layout"],
     "is not iref or supply_current at tt"),
    (["row,where,value,unit,netlist", "iref,tt,ten,uA,layout", "supply_current,tt,20.1,uA,layout"],
     "value 'ten' is not a number"),
    (["row,where,value,unit,netlist", "iref,tt,10.05,uA,layout", "iref,tt,10.05,uA,layout"], "given twice"),
    (["row,where,value,unit,netlist", "iref,tt,10.05,uA", "supply_current,tt,20.1,uA,layout"], "4 fields"),
])
def test_missing_or_garbled_wire_figures_fail(cases, tmp_path, capsys, text, words):
    output = tmp_path / "biasgen.md"
    paths = write_case(tmp_path, cases)
    if text is None:
        paths["wires.csv"].unlink()
    else:
        paths["wires.csv"].write_text("".join(line + "\n" for line in text))
    assert run(paths, output) == 2
    assert words in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("value, met", [(0.199, True), (0.201, False)])
def test_startup_edge_against_time_step(cases, tmp_path, capsys, value, met):
    extracted = edit(lines(cases, "compare_extracted.csv"), "startup", "sf_cold ramp=1m", value)
    assert run(write_case(tmp_path, cases, extracted=extracted), tmp_path / "biasgen.md") == (0 if met else 2)
    if not met:
        error = capsys.readouterr().err
        assert "start-up at sf_cold, the slowest corner, with the 1m ramp is 0.000 us on the schematic" in error
        assert "0.201 us extracted, 20.1% apart of the 1 us time step" in error


@pytest.mark.parametrize("value, met", [(11.99, True), (12.01, False), (8.01, True), (7.99, False)])
def test_startup_edge_against_schematic(cases, tmp_path, capsys, value, met):
    schematic = edit(lines(cases, "compare_schematic.csv"), "startup", "ss_cold ramp=1m", 10.0)
    extracted = edit(lines(cases, "compare_extracted.csv"), "startup", "ss_cold ramp=1m", value)
    paths = write_case(tmp_path, cases, schematic, extracted, figures={"spec.startup": max(2.8, value)})
    assert run(paths, tmp_path / "biasgen.md") == (0 if met else 2)
    if not met:
        assert f"start-up at ss_cold, the slowest corner, with the 1m ramp is 10.000 us on the schematic and " \
               f"{value:.3f} us extracted, 20.1% apart against 20%" in capsys.readouterr().err


def test_both_misses_are_named(cases, tmp_path, capsys):
    extracted = edit(lines(cases, "compare_extracted.csv"), "iref", "tt", 10.5)
    extracted = edit(extracted, "startup", "sf_cold ramp=1m", 0.5)
    assert run(write_case(tmp_path, cases, extracted=extracted), tmp_path / "biasgen.md") == 2
    error = capsys.readouterr().err
    assert "iref_tt is not in" in error and "startup_slowest is not in" in error


# SLOWEST CORNER
@pytest.mark.parametrize("ss_cold, sf_cold, slowest", [(3.0, 2.0, "ss_cold"), (2.0, 3.0, "sf_cold")])
def test_slowest_by_longest_ramp(cases, tmp_path, ss_cold, sf_cold, slowest):
    schematic = edit(lines(cases, "compare_schematic.csv"), "startup", "ss_cold ramp=1m", ss_cold)
    schematic = edit(schematic, "startup", "sf_cold ramp=1m", sf_cold)
    limit = result(write_case(tmp_path, cases, schematic)).limits[1]
    assert limit.corner == slowest
    assert limit.schematic == 3.0


@pytest.mark.parametrize("ss_cold, slowest", [(2.70, "ss_cold"), (2.50, "sf_cold")])
def test_tie_broken_by_shortest_ramp(cases, tmp_path, ss_cold, slowest):
    schematic = edit(lines(cases, "compare_schematic.csv"), "startup", "ss_cold ramp=1u", ss_cold)
    assert result(write_case(tmp_path, cases, schematic)).limits[1].corner == slowest


@pytest.mark.parametrize("first, slowest", [("ss_cold", "ss_cold"), ("sf_cold", "sf_cold")])
def test_full_tie_takes_the_first_in_file_order(cases, tmp_path, first, slowest):
    schematic = edit(lines(cases, "compare_schematic.csv"), "startup", "ss_cold ramp=1u", 2.63)
    order = [first] + [corner for corner in ("tt", "ss_cold", "ff_hot", "sf_cold") if corner != first]
    header, body = schematic[0], schematic[1:]
    body.sort(key=lambda line: order.index(line.split(",")[1].split()[0]))
    comparison = result(write_case(tmp_path, cases, [header] + body))
    assert comparison.schematic.corners == order
    assert comparison.limits[1].corner == slowest


def test_slowest_is_taken_from_the_schematic(cases, tmp_path):
    extracted = edit(lines(cases, "compare_extracted.csv"), "startup", "tt ramp=1m", 0.5)
    assert result(write_case(tmp_path, cases, extracted=extracted)).limits[1].corner == "sf_cold"


# OPEN ITEMS
def test_pending_row_with_the_figure_passes(cases, tmp_path, capsys):
    extracted = edit(lines(cases, "compare_extracted.csv"), "iref", "tt", 10.24)
    pending = "hunt:compare:biasgen:iref_tt  the extracted IOUT is 2.4% over the schematic's at tt\n"
    assert run(write_case(tmp_path, cases, extracted=extracted, pending=pending), tmp_path / "biasgen.md") == 0
    assert "every miss stands in" in capsys.readouterr().out


def test_pending_startup_row_with_the_figure_passes(cases, tmp_path):
    extracted = edit(lines(cases, "compare_extracted.csv"), "startup", "sf_cold ramp=1m", 0.3)
    pending = "hunt:compare:biasgen:startup_slowest  settles 30.0% of a step later\n"
    assert run(write_case(tmp_path, cases, extracted=extracted, pending=pending), tmp_path / "biasgen.md") == 0


@pytest.mark.parametrize("reason, words", [("2.3% over", "gives 2.3%"), ("12.4% over", "gives 12.4%"),
                                           ("the extraction is late", "gives no difference"), ("", "gives no difference")])
def test_pending_row_with_another_figure_fails(cases, tmp_path, capsys, reason, words):
    extracted = edit(lines(cases, "compare_extracted.csv"), "iref", "tt", 10.24)
    pending = f"hunt:compare:biasgen:iref_tt  {reason}\n"
    assert run(write_case(tmp_path, cases, extracted=extracted, pending=pending), tmp_path / "biasgen.md") == 2
    error = capsys.readouterr().err
    assert words in error and "2.4% apart" in error


@pytest.mark.parametrize("key", ["iref_tt", "startup_slowest", "iref_tt_wires"])
def test_pending_row_of_a_met_limit_fails(cases, tmp_path, capsys, key):
    pending = f"hunt:compare:biasgen:{key}  1.0% and 10.0%\n"
    assert run(write_case(tmp_path, cases, pending=pending), tmp_path / "biasgen.md") == 2
    assert "so remove the row" in capsys.readouterr().err


@pytest.mark.parametrize("pending, words", [
    ("hunt:compare:biasgen:iout  1.0%\n", "names no limit"),
    ("hunt:compare:biasgen:iref_tt  2.4%\nhunt:compare:biasgen:iref_tt  2.4%\n", "listed twice"),
])
def test_garbled_pending_rows_fail(cases, tmp_path, capsys, pending, words):
    assert run(write_case(tmp_path, cases, pending=pending), tmp_path / "biasgen.md") == 2
    assert words in capsys.readouterr().err


# REFUSALS
def test_refusals_leave_no_table(cases, tmp_path, capsys):
    output = tmp_path / "biasgen.md"
    output.write_text("an earlier table\n")
    paths = write_case(tmp_path, cases)
    paths["report.json"].unlink()
    assert run(paths, output) == 2
    assert "cannot read the signoff report" in capsys.readouterr().err
    assert not output.exists()


def test_other_block_is_refused(tmp_path, capsys):
    assert cli.main(["compare", "cdu", "-o", str(tmp_path / "cdu.md")]) == 2
    assert "not 'cdu'" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [
    ("compare_report_schematic.json", "a report without the generator's figures"),
    ("compare_report_garbled.json", "garbled signoff report"),
])
def test_committed_bad_reports(cases, tmp_path, capsys, case, words):
    paths = write_case(tmp_path, cases)
    paths["report.json"] = cases / case
    assert run(paths, tmp_path / "biasgen.md") == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "biasgen.md").exists()


REPORTS = [
    ({"name": "cdu"}, "is the report of 'cdu'"),
    ({"verdict": None}, "not a string"),
    ({"figures": []}, "not a table of figures"),
]


@pytest.mark.parametrize("change, words", REPORTS, ids=[words for _, words in REPORTS])
def test_bad_report_keys(cases, tmp_path, capsys, change, words):
    data = {**json.loads((cases / "compare_report.json").read_text()), **change}
    paths = write_case(tmp_path, cases)
    paths["report.json"].write_text(json.dumps(data))
    assert run(paths, tmp_path / "biasgen.md") == 2
    assert words in capsys.readouterr().err


FIGURES = [
    ({"spec.iref": "9.08"}, "not a number"),
    ({"spec.startup": True}, "not a number"),
    ({"spec.supply_current": 30.0}, "not of one run"),
    ({"spec.iref": 10.1}, "not of one run"),
]


@pytest.mark.parametrize("figures, words", FIGURES, ids=[str(figures) for figures, _ in FIGURES])
def test_bad_report_figures(cases, tmp_path, capsys, figures, words):
    assert run(write_case(tmp_path, cases, figures=figures), tmp_path / "biasgen.md") == 2
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("figures, code", [({"spec.iref": 11.52}, 0), ({"spec.iref": 9.08}, 0),
                                           ({"spec.supply_current": 20.8}, 2), ({"spec.startup": 0.0}, 2)])
def test_report_worst_against_values(cases, tmp_path, figures, code):
    assert run(write_case(tmp_path, cases, figures=figures), tmp_path / "biasgen.md") == code


def test_report_without_a_figure(cases, tmp_path, capsys):
    data = json.loads((cases / "compare_report.json").read_text())
    del data["figures"]["spec.startup"]
    assert run(write_case(tmp_path, cases, report=data), tmp_path / "biasgen.md") == 2
    assert "has no figure spec.startup" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["schematic.csv", "extracted.csv", "pending"])
def test_missing_input_file(cases, tmp_path, capsys, which):
    paths = write_case(tmp_path, cases)
    paths[which].unlink()
    assert run(paths, tmp_path / "biasgen.md") == 2
    assert "cannot read the" in capsys.readouterr().err


def test_committed_garbled_values(cases, tmp_path, capsys):
    paths = write_case(tmp_path, cases)
    paths["extracted.csv"] = cases / "compare_garbled.csv"
    assert run(paths, tmp_path / "biasgen.md") == 2
    assert "line 3: garbled values file, 4 fields and not 5" in capsys.readouterr().err


def schematic_change(cases, change):
    return change(lines(cases, "compare_schematic.csv")), None


def extracted_change(cases, change):
    return None, change(lines(cases, "compare_extracted.csv"))


VALUES = [
    ("empty", extracted_change, lambda text: [], "it is empty"),
    ("header", schematic_change, lambda text: ["row,where,value,unit"] + text[1:], "its header is"),
    ("text value", schematic_change, lambda text: edit(text, "iref", "ff_hot", "n/a"), "'n/a' is not a number"),
    ("nan value", extracted_change, lambda text: edit(text, "startup", "tt ramp=10u", "nan"), "'nan' is not a number"),
    ("negative start-up", extracted_change, lambda text: edit(text, "startup", "tt ramp=10u", -0.1), "is negative"),
    ("schematic column", extracted_change, lambda text: [line.replace(",layout", ",schematic") for line in text],
     "every value of this file must be of the layout"),
    ("one schematic line", extracted_change, lambda text: text[:5] + [text[5].replace(",layout", ",schematic")] + text[6:],
     "line 6: netlist 'schematic'"),
    ("layout column", schematic_change, lambda text: [line.replace(",schematic", ",layout") for line in text],
     "every value of this file must be of the schematic"),
    ("unit", schematic_change, lambda text: [line.replace(",uA,", ",nA,") for line in text], "in 'nA', not uA"),
    ("place", extracted_change, lambda text: [line.replace("tt ramp=1u,", "tt ramp 1u,") for line in text],
     "garbled place 'tt ramp 1u'"),
    ("ramp", extracted_change, lambda text: [line.replace("ramp=1u,", "ramp=fast,") for line in text],
     "ramp 'fast' is not a positive time"),
    ("twice", extracted_change, lambda text: text + [text[1]], "row iref at tt is given twice"),
    ("row", extracted_change, lambda text: drop(text, "supply_current,"), "has no line of row supply_current"),
    ("line", schematic_change, lambda text: drop(text, "tt ramp=10u"), "has no line of row startup at tt ramp=10u"),
    ("corner in extracted", extracted_change, lambda text: drop(text, "ff_hot"),
     "corner ff_hot is in {schematic} but not in {extracted}"),
    ("corner in schematic", schematic_change, lambda text: drop(text, "ff_hot"),
     "corner ff_hot is in {extracted} but not in {schematic}"),
    ("ramp in extracted", extracted_change, lambda text: drop(text, "ramp=100u,"),
     "ramp 100u is in {schematic} but not in {extracted}"),
    ("ramp in schematic", schematic_change, lambda text: drop(text, "ramp=100u,"),
     "ramp 100u is in {extracted} but not in {schematic}"),
    ("zero IOUT", schematic_change, lambda text: edit(text, "iref", "tt", 0.0), "IOUT at tt is 0 uA, so it gives no relative"),
]


@pytest.mark.parametrize("name, pick, change, words", VALUES, ids=[case[0] for case in VALUES])
def test_bad_values(cases, tmp_path, capsys, name, pick, change, words):
    schematic, extracted = pick(cases, change)
    paths = write_case(tmp_path, cases, schematic, extracted)
    output = tmp_path / "biasgen.md"
    assert run(paths, output) == 2
    error = capsys.readouterr().err
    assert words.format(schematic=paths["schematic.csv"], extracted=paths["extracted.csv"]) in error
    assert not output.exists()


def test_no_judged_ramp(cases, tmp_path, capsys):
    schematic = drop(lines(cases, "compare_schematic.csv"), "ramp=1m,")
    extracted = drop(lines(cases, "compare_extracted.csv"), "ramp=1m,")
    paths = write_case(tmp_path, cases, schematic, extracted, figures={"spec.startup": 2.8})
    assert run(paths, tmp_path / "biasgen.md") == 2
    assert "has no start-up at the 1000 us ramp" in capsys.readouterr().err


def test_miss_is_refused_by_the_module(cases, tmp_path):
    extracted = edit(lines(cases, "compare_extracted.csv"), "iref", "tt", 9.0)
    paths = write_case(tmp_path, cases, extracted=extracted, figures={"spec.iref": 9.0})
    with pytest.raises(HuntError, match=r"IOUT at tt is 10.000 uA on the schematic and 9.000 uA extracted, 10.0% apart"):
        compare.judge(result(paths), {}, "pending")


def test_no_typical_corner(cases, tmp_path, capsys):
    schematic = [line.replace(",tt", ",typical") for line in lines(cases, "compare_schematic.csv")]
    extracted = [line.replace(",tt", ",typical") for line in lines(cases, "compare_extracted.csv")]
    assert run(write_case(tmp_path, cases, schematic, extracted), tmp_path / "biasgen.md") == 2
    assert "has no corner tt" in capsys.readouterr().err


# THE WIRE-RESISTANCE RUN
def test_wires_run_on_the_schematic_gives_the_signoff_schematic_figure(tmp_path, capsys):
    """A second simulation: the committed schematic at tt, which signoff's schematic run gave as 10.160 uA."""
    output = tmp_path / "wires.csv"
    assert cli.main(["wires", "biasgen", "--netlist", "netlists/biasgen.spice", "--folder", str(tmp_path / "run"),
                     "-o", str(output)]) == 0
    figures = compare.read_wires(output)
    assert figures["iref"] == pytest.approx(10.160, rel=1e-3)
    assert figures["supply_current"] == pytest.approx(23.63, rel=1e-3)
    assert "IOUT 10.16" in capsys.readouterr().out


def test_wires_run_without_its_netlist_fails_and_leaves_no_figures(tmp_path, capsys):
    output = tmp_path / "wires.csv"
    output.write_text("an earlier file\n")
    assert cli.main(["wires", "biasgen", "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run"),
                     "-o", str(output)]) == 2
    assert "no netlist" in capsys.readouterr().err
    assert not output.exists()


def test_wires_run_of_another_block_is_refused(tmp_path, capsys):
    assert cli.main(["wires", "cdu", "-o", str(tmp_path / "wires.csv")]) == 2
    assert "knows the block biasgen, not 'cdu'" in capsys.readouterr().err
