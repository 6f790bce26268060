import math
from pathlib import Path

import pytest

from hunt import bench
from hunt.gmid.corners import Corner
from hunt.kit import HuntError

BENCHES = Path(__file__).parent.parent / "benches"
TT = Corner("tt", "tt", 27.0, 1.2)


# RUNNER
def test_rc_corner_frequency_by_hand(cases, tmp_path):
    figures = bench.run(cases / "bench_rc.cir", TT, [], tmp_path, expect=("corner",))
    assert figures["corner"] == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=0.01)


def test_params_replace_the_declared_value(cases, tmp_path):
    figures = bench.run(cases / "bench_rc.cir", TT, [], tmp_path, params={"r": 4e3}, expect=("corner",))
    assert figures["corner"] == pytest.approx(1 / (2 * math.pi * 4e3 * 1e-9), rel=0.01)


def test_vdd_is_the_corners_supply(cases, tmp_path):
    corner = Corner("ff_hot", "ff", 85.0, 1.26)
    figures = bench.run(cases / "bench_rc.cir", corner, [], tmp_path, expect=("v_out",))
    assert figures["v_out"] == pytest.approx(1.26, abs=1e-6)
    assert "{vdd}" not in (tmp_path / "bench_rc.cir").read_text()


# REFUSALS
def test_a_figure_not_printed_is_refused(cases, tmp_path):
    with pytest.raises(HuntError, match=r"printed no gain_db \(log in .*bench_rc\.log\)"):
        bench.run(cases / "bench_rc.cir", TT, [], tmp_path, expect=("corner", "gain_db"))


def test_an_undeclared_param_is_refused(cases, tmp_path):
    with pytest.raises(HuntError, match="declares no .param length"):
        bench.run(cases / "bench_rc.cir", TT, [], tmp_path, params={"length": 2.0})


def test_an_ngspice_error_is_refused(cases, tmp_path):
    with pytest.raises(HuntError, match="ngspice failed"):
        bench.run(cases / "bench_error.cir", TT, [], tmp_path)


def test_a_missing_netlist_is_refused(cases, tmp_path):
    with pytest.raises(HuntError, match="no netlist"):
        bench.run(cases / "bench_rc.cir", TT, [tmp_path / "none.spice"], tmp_path)


def test_a_res_and_cap_pair_without_kit_files_is_refused():
    with pytest.raises(HuntError, match="no rescap/res_high__cap_typical.spice"):
        bench.passive_lines(Corner("odd", "tt", 27.0, 1.2, res="high", cap="nominal"))


# RES AND CAP CORNERS
# The combined library's MiM model is C = sw_cap_mim_ca (w + dw) (l + dw), with ca and dw from
# continuous/parameters_cap_*.spice. Its ca ratio, 2.23 / 2.00, is the camimc ratio of rescap (2.231 / 2.00).
@pytest.mark.parametrize("level, area_ff, growth_um", [("nominal", 2.00, 0.150), ("high", 2.23, 0.245),
                                                     ("low", 1.78, 0.055)])
def test_mim_capacitance_follows_the_cap_corner(level, area_ff, growth_um, cases, tmp_path):
    corner = Corner(level, "tt", 27.0, 1.2, res=level, cap=level)
    figures = bench.run(cases / "bench_mim.cir", corner, [], tmp_path, expect=("cmim",))
    assert figures["cmim"] == pytest.approx(area_ff * 1e-15 * (10 + growth_um) ** 2, rel=0.01)


# UNIT SUMS
def unit(device, index, quantity):
    return f"@m.{device}_{index}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]"


def test_units_are_summed():
    values = {unit("xdut.xmf_p", index, quantity): 1.0 for index in (1, 2) for quantity in ("ibs", "ibd")}
    values[unit("xdut.xmf_n", 1, "ibs")] = 0.5
    assert bench.unit_sum(values, ("xdut.xmf_p",), ("ibs", "ibd"), "log") == 4.0


def test_a_device_without_units_is_refused():
    values = {unit("xdut.xmf_p", 1, "ibs"): 1.0, unit("xdut.xmf_p", 1, "ibd"): 1.0}
    with pytest.raises(HuntError, match="printed no unit of xdut.xmfr"):
        bench.unit_sum(values, ("xdut.xmf_p", "xdut.xmfr"), ("ibs", "ibd"), "log")


def test_a_gap_in_the_units_is_refused():
    values = {unit("xdut.xmf_p", index, quantity): 1.0 for index in (1, 3) for quantity in ("ibs", "ibd")}
    with pytest.raises(HuntError, match=r"lacks units 2\[ibs\], 2\[ibd\]"):
        bench.unit_sum(values, ("xdut.xmf_p",), ("ibs", "ibd"), "log")


def test_units_at_the_save_limit_are_refused():
    values = {unit("xdut.xmf_p", bench.UNIT_LIMIT, quantity): 1.0 for quantity in ("ibs", "ibd")}
    with pytest.raises(HuntError, match="may have more"):
        bench.unit_sum(values, ("xdut.xmf_p",), ("ibs", "ibd"), "log")


def test_well_current_of_the_op_bench(cases, tmp_path):
    # the well is fed from VDD through 10 kohm and nothing else draws on it
    figures = bench.run(BENCHES / "cdu_op.cir", TT, [cases / "bench_cdu_units.cir"], tmp_path,
                        expect=("well_current", "v_aw"))
    assert figures["well_current"] == pytest.approx((0.6 - figures["v_aw"]) / 10e3, rel=0.01)
    assert figures["well_current"] > 1e-7


def test_units_at_a_smaller_save_limit_are_refused():
    values = {unit("xdut.xm1", bench.BUFFER_UNIT_LIMIT, quantity): 1.0 for quantity in ("ibs", "ibd")}
    values.update({unit("xdut.xm1", index, quantity): 1.0 for index in range(1, bench.BUFFER_UNIT_LIMIT)
                   for quantity in ("ibs", "ibd")})
    with pytest.raises(HuntError, match="may have more"):
        bench.unit_sum(values, ("xdut.xm1",), ("ibs", "ibd"), "log", bench.BUFFER_UNIT_LIMIT)
    assert bench.unit_sum(values, ("xdut.xm1",), ("ibs", "ibd"), "log") == 2 * bench.BUFFER_UNIT_LIMIT
