"""Hand anchor of branch_charge: one 200 ps UP pulse of 50 uA carries 10 fC into OUT."""
import re
import subprocess

import pytest

from conftest import CASES, ROOT

HAND_FC = 50e-6 * 200e-12 * 1e15
TOLERANCE = 0.10


def single_reading(text: str, corner: str = "tt") -> float:
    """The net charge of the UP-only run at one corner, from the output of signoff sim."""
    found = re.findall(rf"^branch_charge {corner} dn_pulse=0(?:\.0)?: .*?\bnet_charge_fc=([^,\s]+)", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one UP-only reading of net_charge_fc, found {len(found)}")
    return float(found[0])


def near_hand(value: float) -> bool:
    return abs(value - HAND_FC) <= TOLERANCE * HAND_FC


def test_hand_figure():
    assert HAND_FC == pytest.approx(10.0)


@pytest.mark.parametrize("value, expected", [(9.01, True), (8.99, False), (10.99, True), (11.01, False),
                                             (-10.0, False), (5.0, False), (20.0, False)])
def test_tolerance_edges(value, expected):
    assert near_hand(value) is expected


def test_reading_from_output():
    assert single_reading((CASES / "charge_good.txt").read_text()) == pytest.approx(9.0869)


@pytest.mark.parametrize("case", ["charge_missing.txt", "charge_garbled.txt", "charge_twice.txt"])
def test_bad_output_fails(case):
    with pytest.raises(ValueError):
        single_reading((CASES / case).read_text())


# ss_hot was a listed miss at 8.82 fC until the UP gate buffer was widened for the floorplanned layout. It
# is one again at 11.35 fC, as the smaller drive holds each pair on for about 30 ps more than the pulse on
# the schematic (10.76 fC after extraction, doc/branch.rst)
@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_hot", marks=pytest.mark.xfail(
    reason="listed miss: UP alone moves 11.35 fC on the schematic at ss_hot, past 11 fC", strict=True))])
def test_single_up_pulse_reads_ten_femtocoulomb(corner):
    run = subprocess.run(["signoff", "sim", "signoff/twinpump.toml", "branch_charge", "--schematic",
                          "--corner", corner, "--at", "dn_pulse=0"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    value = single_reading(run.stdout + run.stderr, corner)
    assert near_hand(value), f"UP alone gave {value} fC at {corner}, hand figure {HAND_FC} fC"
