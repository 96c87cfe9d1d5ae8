import pytest

from pllbench import icp_table


def test_ratio_is_the_nearest_served():
    assert icp_table.ratio_for(1.2e9) == 24
    assert icp_table.ratio_for(1.0e9) == 20
    assert icp_table.ratio_for(0.8e9) == 16
    assert icp_table.ratio_for(1.09e9) == 20
    assert icp_table.ratio_for(1.11e9) == 24
    assert icp_table.ratio_for(2.5e9) == 24
    assert icp_table.ratio_for(0.3e9) == 16


def test_code_scales_with_the_ratio_and_against_the_gain():
    # g = 1.15 at the reference gain is 115 uA at N = 24
    assert icp_table.code_for(450e6, 24) == 9
    assert icp_table.code_for(450e6, 16) == 6
    assert icp_table.code_for(900e6, 24) == 5
    assert icp_table.code_for(225e6, 24) == 15


def test_code_rejects_bad_input():
    for gain, ratio in ((0.0, 24), (-1e8, 24), (450e6, 18)):
        with pytest.raises(ValueError):
            icp_table.code_for(gain, ratio)
    with pytest.raises(ValueError):
        icp_table.ratio_for(0.0)
