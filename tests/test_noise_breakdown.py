import pytest

from hohtap.noise_breakdown import shares
from hohtap.spice import MeasureError

# two sections' devices, the bias block and a fixture load, each with its own sources, in volts rms as ngspice prints
PRINTED = """onoise_total = 5.0000000000e-04
onoise_total.m.xdut.xs1.xa1.xmp.msky130_fd_pr__nfet_01v8_lvt = 3.0000000000e-04
onoise_total.m.xdut.xs1.xa1.xmp.msky130_fd_pr__nfet_01v8_lvt.id = 2.9000000000e-04
onoise_total.m.xdut.xs8.xa3.xmn.msky130_fd_pr__nfet_01v8_lvt = 3.0000000000e-04
onoise_total.m.xdut.xs8.xa3.xmn.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0000000000e-05
onoise_total.m.xdut.xbias.xend1.msky130_fd_pr__nfet_01v8_lvt = 2.0000000000e-04
onoise_total.m.xload8.msky130_fd_pr__nfet_01v8 = 1.7320508076e-04
"""


def test_shares_by_section_amplifier_and_bias():
    figures = dict(shares(PRINTED))
    assert figures["vn_uv"] == pytest.approx(500)
    assert figures["share_s1_pct"] == pytest.approx(36)
    assert figures["share_s8_pct"] == pytest.approx(36)
    assert figures["share_bias_pct"] == pytest.approx(16)
    assert figures["share_a1_pct"] == pytest.approx(36)
    assert figures["share_a2_pct"] == 0
    assert figures["share_a3_pct"] == pytest.approx(36)


def test_an_extraction_gives_no_amplifier_split():
    figures = dict(shares(PRINTED.replace(".xa1.xmp.", ".x12.").replace(".xa3.xmn.", ".x40.")))
    assert figures["share_s1_pct"] == pytest.approx(36)
    assert "share_a1_pct" not in figures


def test_devices_that_do_not_add_up_fail():
    with pytest.raises(MeasureError, match="sum"):
        shares(PRINTED.replace("onoise_total = 5.0000000000e-04", "onoise_total = 9.0000000000e-04"))
    with pytest.raises(MeasureError, match="no onoise_total"):
        shares(PRINTED.split("\n", 1)[1])
