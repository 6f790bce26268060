import dataclasses
from pathlib import Path

import gdstk
import pytest

from hunt import cli, netlist
from hunt.compiler import block as blocks
from hunt.compiler import rules as r
from hunt.kit import HuntError

REFUSALS = [
    ("block_no_such_file.toml", "cannot read the group or block description"),
    ("block_garbled.toml", "garbled block description"),
    ("block_unknown_key.toml", "unknown key 'channels'"),
    ("block_nokit.toml", "unknown kit 'nokit'"),
    ("block_unknown_group.toml", "no_such_group.toml: cannot read the group description"),
    ("block_unknown_part.toml", "pin mirror.DB names the part 'mirror', which the block does not have"),
    ("block_unknown_port.toml", "part pair has no port 'DC'"),
    ("block_negative.toml", "position [0, -1] is negative"),
    ("block_same_slot.toml", "parts pair and load are both at [0, 0]"),
    ("block_floating_port.toml", "port G of part pair is on no net"),
    ("block_pin_twice.toml", "pin pair.DA is on both nets DA and G"),
    ("block_lonely_net.toml", "net G has only the pin pair.G and is no port"),
    ("block_track_range.toml", "track 5 is not one of the channel's tracks 0 to 4"),
    ("block_tracks_short.toml", "net VDD finds no free track in the channel between rows 0 and 1, which has 4"),
    ("block_short.toml", "nets DA and DB are both given track 2 in the channel between rows 0 and 1 and would short"),
]


@pytest.mark.parametrize("case, message", REFUSALS)
def test_refused_with_a_clear_error_and_no_gds(case, message, cases, tmp_path, capsys):
    output = tmp_path / "block.gds"
    assert cli.main(["layout", str(cases / case), "-o", str(output)]) == 2
    error = capsys.readouterr().err
    assert message in error
    assert case in error
    assert not output.exists()


def test_a_channel_with_exactly_its_nets_tracks_is_routed(cases):
    # five nets meet in the one channel: tracks = 5 routes, and block_tracks_short's 4 is refused
    plan = blocks.plan(blocks.load(cases / "block_base.toml"))
    assert sorted(track.index for track in plan.tracks) == [0, 1, 2, 3, 4]


def test_a_given_track_is_kept_and_the_rest_take_the_lowest_free_in_the_order_of_nets(cases):
    block = blocks.load(cases / "block_base.toml")
    nets = tuple(dataclasses.replace(net, track=0) if net.name == "VDD" else net for net in block.nets)
    plan = blocks.plan(dataclasses.replace(block, nets=nets))
    assert {track.net: track.index for track in plan.tracks} == {"VDD": 0, "DA": 1, "DB": 2, "G": 3, "VSS": 4}


def test_block_is_written_with_its_parts_below_one_top_cell(cases, tmp_path):
    path = blocks.write(blocks.build(blocks.load(cases / "block_base.toml")), tmp_path / "block_base.gds")
    library = gdstk.read_gds(str(path))
    assert [cell.name for cell in library.top_level()] == ["block_base"]
    assert sorted(cell.name for cell in library.cells) == ["block_base", "block_base_load", "pair"]
    labels = {label.text for label in library.top_level()[0].labels}
    assert labels == {"VDD", "VSS", "G", "DA", "DB"}


def test_block_netlist_has_each_part_on_its_nets(cases):
    text = netlist.block_file_subckt(blocks.load(cases / "block_base.toml"), "test")
    assert ".subckt block_base VDD VSS G DA DB" in text
    assert "Xpair VSS G DA DB pair" in text
    assert "Xload VDD VSS DB DA block_base_load" in text


# SHORTS ON ONE TRACK

def _track(net, x0, x1):
    return blocks.Track(net, 1, 2, 5000, x0, x1)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_nets_on_one_track_a_space_apart_pass(cases, first, second):
    block = blocks.load(cases / "block_base.toml")
    blocks._check_shorts(block, [_track(first, 0, 1000), _track(second, 1000 + r.MET3_2, 2000)])


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_nets_on_one_track_closer_than_a_space_are_refused(cases, first, second):
    block = blocks.load(cases / "block_base.toml")
    with pytest.raises(HuntError, match="would short"):
        blocks._check_shorts(block, [_track(first, 0, 1000), _track(second, 1000 + r.MET3_2 - r.GRID, 2000)])


# A PART THAT EXITS DOWN ONTO THE PART BELOW

def _shift(x_rising, x_falling, same_net=False):
    return blocks._shift([(x_rising, "A")], [(x_falling, "A" if same_net else "B")])


def test_stubs_of_other_nets_apart_by_the_clearance_stay():
    assert _shift(1000, 1000 + blocks.STUB_CLEAR) == 0
    assert _shift(1000 + blocks.STUB_CLEAR, 1000) == 0


def test_a_stub_that_comes_down_beside_another_net_moves_past_it_either_way():
    # falling 100 nm right of the rising stub: it moves on by the rest of the clearance
    assert _shift(1000, 1100) == blocks.STUB_CLEAR - 100
    # falling 100 nm left: it moves past the rising stub and the clearance beyond
    assert _shift(1100, 1000) == blocks.STUB_CLEAR + 100


def test_a_stub_of_the_same_net_stays_in_line():
    assert _shift(1000, 1000, same_net=True) == 0


# THE SAMPLE BLOCK

SAMPLE = Path(__file__).parent.parent / "designs" / "samples" / "sample_block.toml"


def test_a_resistor_body_is_on_the_p_ring_net():
    # signoff's lvs does not compare a resistor's body, so the netlister's choice is held here
    text = netlist.block_file_subckt(blocks.load(SAMPLE), "test")
    assert "XR1 TAIL DEG VSS sky130_fd_pr__res_generic_nd w=1 l=8" in text


def test_only_a_net_that_reaches_two_channels_off_the_rings_gets_a_gutter_column():
    plan = blocks.plan(blocks.load(SAMPLE))
    assert list(plan.gutter) == ["TAIL"]
    assert sorted({track.channel for track in plan.tracks if track.net == "VSS"}) == [1, 2]
