"""Threshold and window measurements of sigdet and vwin, on signals with known answers."""
from pathlib import Path

import numpy as np
import pytest

from model import detect
from model.spice import SpiceError

VDD = 0.7


def detector(differential, negative, positive):
    """sig of an ideal detector that trips at -negative and +positive."""
    differential = np.asarray(differential)
    return np.where((differential <= -negative) | (differential >= positive), VDD, 0.0)


SWEEP = np.arange(-0.4, 0.4 + 1e-9, 0.002)


# sigdet trip points

def test_known_trip_points():
    negative, positive = detect.sigdet_thresholds(SWEEP, detector(SWEEP, 0.090, 0.150), VDD)
    assert negative == pytest.approx(0.090, abs=0.002)
    assert positive == pytest.approx(0.150, abs=0.002)


def test_trip_points_keep_their_sides():
    negative, positive = detect.sigdet_thresholds(SWEEP, detector(SWEEP, 0.150, 0.090), VDD)
    assert negative == pytest.approx(0.150, abs=0.002)
    assert positive == pytest.approx(0.090, abs=0.002)


def test_trip_point_is_interpolated():
    sig = np.clip((SWEEP - 0.1) / 0.004 * VDD + VDD / 2, 0, VDD)
    sig = np.maximum(sig, np.clip((-SWEEP - 0.05) / 0.004 * VDD + VDD / 2, 0, VDD))
    negative, positive = detect.sigdet_thresholds(SWEEP, sig, VDD)
    assert positive == pytest.approx(0.100, abs=2e-4)
    assert negative == pytest.approx(0.050, abs=2e-4)


def test_detector_high_at_zero_trips_at_zero():
    sig = np.full_like(SWEEP, VDD)
    assert detect.sigdet_thresholds(SWEEP, sig, VDD) == (0.0, 0.0)


def test_detector_that_never_asserts_fails():
    with pytest.raises(detect.DetectError):
        detect.sigdet_thresholds(SWEEP, np.zeros_like(SWEEP), VDD)


def test_one_sided_sweep_fails():
    half = SWEEP[SWEEP >= 0]
    with pytest.raises(detect.DetectError):
        detect.sigdet_thresholds(half, detector(half, 0.1, 0.1), VDD)


def test_garbled_sweep_fails():
    sig = detector(SWEEP, 0.1, 0.1)
    sig[10] = np.nan
    with pytest.raises(detect.DetectError):
        detect.sigdet_thresholds(SWEEP, sig, VDD)
    with pytest.raises(detect.DetectError):
        detect.sigdet_thresholds(SWEEP[::-1], sig[::-1], VDD)
    with pytest.raises(detect.DetectError):
        detect.sigdet_thresholds(SWEEP, sig[:-1], VDD)


# vwin thresholds

VCTRL = np.arange(0.10, 0.36 + 1e-9, 0.001)


def test_known_low_threshold():
    vlow = np.where(VCTRL < 0.2314, VDD, 0.0)
    assert detect.window_threshold(VCTRL, vlow, VDD, below=True) == pytest.approx(0.2314, abs=0.001)


def test_known_high_threshold():
    vctrl = VCTRL + 0.24
    vhigh = np.where(vctrl > 0.4655, VDD, 0.0)
    assert detect.window_threshold(vctrl, vhigh, VDD, below=False) == pytest.approx(0.4655, abs=0.001)


def test_swapped_window_output_fails():
    vlow = np.where(VCTRL < 0.23, VDD, 0.0)
    with pytest.raises(detect.DetectError):
        detect.window_threshold(VCTRL, vlow, VDD, below=False)
    with pytest.raises(detect.DetectError):
        detect.window_threshold(VCTRL, VDD - vlow, VDD, below=True)


def test_chattering_window_output_fails():
    vlow = np.where(VCTRL < 0.23, VDD, 0.0)
    vlow[(VCTRL > 0.25) & (VCTRL < 0.26)] = VDD
    with pytest.raises(detect.DetectError):
        detect.window_threshold(VCTRL, vlow, VDD, below=True)


def test_window_output_that_never_switches_fails():
    with pytest.raises(detect.DetectError):
        detect.window_threshold(VCTRL, np.full_like(VCTRL, VDD), VDD, below=True)


# spread and waveforms

def test_spread_in_both_orders():
    assert detect.spread([0.2, 0.3, 0.25]) == pytest.approx((0.2, 0.3, np.std([0.2, 0.3, 0.25])))
    assert detect.spread([0.3, 0.2, 0.25])[:2] == (0.2, 0.3)


def test_spread_refuses_empty_or_garbled():
    with pytest.raises(detect.DetectError):
        detect.spread([])
    with pytest.raises(detect.DetectError):
        detect.spread([0.2, float("nan")])


TIME = np.linspace(0, 4e-9, 401)


def test_held_and_ever_high():
    wave = np.where(TIME > 1.5e-9, VDD, 0.0)
    assert detect.held_high(TIME, wave, VDD, 2e-9, 4e-9)
    assert not detect.held_high(TIME, wave, VDD, 1e-9, 4e-9)
    assert not detect.ever_high(TIME, wave, VDD, 0.1e-9, 1.4e-9)
    assert detect.ever_high(TIME, wave, VDD, 0.1e-9, 1.6e-9)


def test_a_dip_breaks_held():
    wave = np.full_like(TIME, VDD)
    wave[300] = 0.0
    assert not detect.held_high(TIME, wave, VDD, 2e-9, 4e-9)
    assert detect.held_high(TIME, wave, VDD, 0.5e-9, 2.9e-9)


def test_window_outside_the_waveform_fails():
    wave = np.full_like(TIME, VDD)
    with pytest.raises(detect.DetectError):
        detect.held_high(TIME, wave, VDD, 3e-9, 5e-9)
    with pytest.raises(detect.DetectError):
        detect.ever_high(TIME, wave[:-1], VDD, 1e-9, 2e-9)


def test_high_fraction():
    wave = np.where(TIME > 1e-9, VDD, 0.0)
    assert detect.high_fraction(TIME, wave, VDD, 0.0, 4e-9) == pytest.approx(0.75, abs=0.005)
    assert detect.high_fraction(TIME, VDD - wave, VDD, 0.0, 4e-9) == pytest.approx(0.25, abs=0.005)
    with pytest.raises(detect.DetectError):
        detect.high_fraction(TIME, wave, VDD, 0.0, 5e-9)


# netlist text

def test_subckt_text_takes_one_block():
    netlist = ".subckt a x vdd vss\nR1 x vss {1k*rscale}\n.ends a\n.subckt sigdet op on sig vdd vss\n" \
              "Cw_x x vss {cwire}\n.ends sigdet\n"
    text = detect.subckt_text(netlist, "sigdet")
    assert text.startswith(".subckt sigdet") and text.rstrip().endswith(".ends sigdet")
    assert "R1" not in text
    with pytest.raises(SpiceError):
        detect.subckt_text(netlist, "vwin")


def test_the_product_cells_are_found():
    root = Path(__file__).resolve().parent.parent
    for cell in ("sigdet", "vwin"):
        text = (root / "circuits" / f"{cell}.sp").read_text()
        assert detect.subckt_text(text, cell).startswith(f".subckt {cell} ")


def test_window_threshold_is_the_swept_value_not_the_index():
    vlow = np.where(VCTRL < 0.2, VDD, 0.0)
    found = detect.window_threshold(VCTRL, vlow, VDD, below=True)
    assert 0.199 < found < 0.201
    assert detect.window_threshold(VCTRL * 2, vlow, VDD, below=True) == pytest.approx(2 * found)


# vwin seeds

def test_outside_counts_both_sides_and_untripped():
    assert detect.window_outside([0.23, 0.2099, 0.2501, 0.21, 0.25], "low") == 2
    assert detect.window_outside([0.47, 0.449, None, 0.491], "high") == 3
    assert detect.window_outside([0.47, 0.46, 0.48], "high") == 0


def test_outside_keeps_the_windows_apart():
    assert detect.window_outside([0.23], "high") == 1
    assert detect.window_outside([0.47], "low") == 1


def test_outside_refuses_garbled_trips():
    with pytest.raises(detect.DetectError):
        detect.window_outside([0.23, float("nan")], "low")
    with pytest.raises(detect.DetectError):
        detect.window_outside([0.23, "0.24"], "low")
    with pytest.raises(detect.DetectError):
        detect.window_outside([0.23], "middle")


def test_worst_trips_in_both_orders():
    assert detect.worst_trips([0.22, 0.245, 0.23], [0.47, 0.455, 0.48]) == (0.245, 0.455)
    assert detect.worst_trips([0.245, 0.23, 0.22], [0.455, 0.48, 0.47]) == (0.245, 0.455)


def test_worst_trips_refuse_an_untripped_seed():
    with pytest.raises(detect.DetectError):
        detect.worst_trips([0.23, None], [0.47, 0.46])
    with pytest.raises(detect.DetectError):
        detect.worst_trips([0.23], [float("nan")])
    with pytest.raises(detect.DetectError):
        detect.worst_trips([], [0.47])


# vwin with its hysteresis loops opened

VWIN_COPY = """.subckt vwin_s3 vctrl vmid vlow vhigh vdd vss
Nltrip_n low_ref low_b ref_low vss nmos_slvt l=21n nfin=1 delvtrand=0.001
Nltrip_p low_ref vlow ref_low vdd pmos_slvt l=21n nfin=1
Nlrelease_n low_ref vlow ref_low_release vss nmos_slvt l=21n nfin=1
Nlrelease_p low_ref low_b ref_low_release vdd pmos_slvt l=21n nfin=1
Nlinv2_n low_b vlow vss vss nmos_lvt l=21n nfin=1
.ends vwin_s3
"""


def test_opened_loop_drives_each_gate_from_a_state_port():
    opened = detect.opened_loop(VWIN_COPY).splitlines()
    assert opened[0] == ".subckt vwin_s3_open vctrl vmid vlow vhigh vdd vss state_low state_low_b"
    assert opened[1].split()[:5] == ["Nltrip_n", "low_ref", "state_low_b", "ref_low", "vss"]
    assert opened[1].endswith("delvtrand=0.001")
    assert [line.split()[2] for line in opened[2:5]] == ["state_low", "state_low", "state_low_b"]
    assert opened[5] == "Nlinv2_n low_b vlow vss vss nmos_lvt l=21n nfin=1"
    assert opened[-1] == ".ends vwin_s3_open"


def test_opened_loop_refuses_a_changed_cell():
    with pytest.raises(detect.DetectError):
        detect.opened_loop(VWIN_COPY.replace("Nltrip_p low_ref vlow", "Nltrip_p low_ref vhigh"))
    with pytest.raises(detect.DetectError):
        detect.opened_loop("\n".join(line for line in VWIN_COPY.splitlines()
                                     if not line.startswith("Nlrelease_n")))
    with pytest.raises(detect.DetectError):
        detect.opened_loop(VWIN_COPY + VWIN_COPY)
    with pytest.raises(detect.DetectError):
        detect.opened_loop(VWIN_COPY.replace(" vdd vss\n", " vdd\n", 1))


def test_the_product_cell_opens():
    root = Path(__file__).resolve().parent.parent
    text = detect.subckt_text((root / "circuits" / "vwin.sp").read_text(), "vwin")
    opened = detect.opened_loop(text)
    for port in detect.VWIN_STATE_PORTS.values():
        assert port in opened.splitlines()[0].split()
