"""Known answers of the trim DAC's DC measurement."""

import numpy as np
import pytest

from measure import bench, raw, trim_dc

DECK = """* trim dc
xq1 ifp base emitter 0 npn13G2 Nx=1
.end
"""
STEP_V = 0.4e-3
GAIN = -0.1
LSB_A = 0.19e-6
IDLE_A = 2.7e-3
CODES = np.arange(-63, 64)


def offsets_of(codes, step=STEP_V, negative_step=None, dnl=0.0):
    """Offsets of a DAC with the given steps, and an MSB step off by dnl steps on the positive side."""
    negative_step = step if negative_step is None else negative_step
    codes = np.asarray(codes, dtype=float)
    value = np.where(codes >= 0, step * codes, negative_step * codes)
    return value + np.where(codes >= 32, dnl * step, 0.0)


def sweep(codes, offset, idle=IDLE_A, lsb=LSB_A, gain=GAIN, vds=0.6, vdss=0.12, current_scale=1.0):
    codes = np.asarray(codes, dtype=float)
    output = 0.02 + gain * offset
    vectors = {"v(code)": codes, "v(ifp)": 2.9 + output / 2, "v(ifn)": 2.9 - output / 2,
               "v(base)": np.full_like(codes, 2.75), "v(emitter)": np.full_like(codes, 1.9),
               "i(vtrimp)": current_scale * lsb * (64 + codes), "i(vtrimn)": np.full_like(codes, current_scale * lsb * 64),
               "i(vdddac)": np.full_like(codes, -1e-12), "v(vcc)": np.full_like(codes, 3.0),
               "v(bbp_source)": np.full_like(codes, 1.5), "v(bbn_source)": np.full_like(codes, 1.5),
               "v(trimp)": np.full_like(codes, vds), "v(trimn)": np.full_like(codes, vds),
               "v(@n.xtrim.xfixed.nsg13_hv_nmos[vdss])": np.full_like(codes, vdss)}
    for bit in range(7):
        vectors[f"v(xtrim.foot{bit})"] = np.full_like(codes, 0.3e-3)
        vectors[f"v(@n.xtrim.xunit{bit}.nsg13_hv_nmos[vdss])"] = np.full_like(codes, vdss)
    return vectors


def run_folder(path, offset=None, gain=GAIN, span=0.02, high=None, low=None, probe=None, codes=CODES, drop=None):
    """A run folder of a DAC with known offsets, gain, currents, headroom and capacitance."""
    offset = offsets_of(codes) if offset is None else offset
    files = {"trim_codes.raw": sweep(codes, offset, gain=gain)}

    # gain: the differential at -span, the common mode either way, then +span
    source = np.array([-span, 0.0, 0.0, span])
    gain_sweep = sweep(np.zeros(4), np.zeros(4), gain=gain)
    gain_sweep["v(bbp_source)"] = 1.5 + source / 2
    gain_sweep["v(bbn_source)"] = 1.5 - source / 2
    gain_sweep["v(ifp)"] = 2.9 + (0.02 + gain * source) / 2
    gain_sweep["v(ifn)"] = 2.9 - (0.02 + gain * source) / 2
    files["trim_gain.raw"] = gain_sweep

    full = np.array([-63.0, 0.0, 63.0])
    files["trim_high.raw"] = sweep(full, np.zeros(3), **(high or {}))
    files["trim_low.raw"] = sweep(full, np.zeros(3), **(low or {}))

    probe = probe or {}
    probed = np.array(trim_dc.PROBED, dtype=float)
    files["trim_probe.raw"] = {"code": probed,
                               "capacitance_p": probe.get("p", np.full_like(probed, 232e-15)),
                               "capacitance_n": probe.get("n", np.full_like(probed, 232e-15))}
    for name, vectors in files.items():
        if drop and drop[0] == name:
            vectors.pop(drop[1])
        raw.write(path / name, vectors)
    (path / "run.sp").write_text(DECK)
    (path / "run.log").write_text("No. of Data Rows : 127\n")
    return path


def test_linear_dac_gives_its_range_and_step(tmp_path):
    print("checking a linear DAC of 0.4 mV steps through a gain of -0.1")
    figures, _ = trim_dc.measure(run_folder(tmp_path))
    assert figures["trim_range_mv"] == pytest.approx(25.2, rel=1e-6)
    assert figures["trim_step_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["trim_step_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["trim_full_positive_mv"] == pytest.approx(25.2, rel=1e-6)
    assert figures["trim_full_negative_mv"] == pytest.approx(-25.2, rel=1e-6)
    assert figures["mixer_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert figures["vce_max_v"] == pytest.approx(2.9 + (0.02 + 0.1 * 0.0252) / 2 - 1.9, abs=1e-9)


def test_gain_sign_does_not_turn_the_offsets(tmp_path):
    print("checking that a positive gain gives the same offsets as a negative one")
    figures, _ = trim_dc.measure(run_folder(tmp_path, gain=0.1))
    assert figures["trim_full_positive_mv"] == pytest.approx(25.2, rel=1e-6)
    assert figures["trim_range_mv"] == pytest.approx(25.2, rel=1e-6)


def test_offsets_follow_the_measured_gain(tmp_path):
    print("checking that the offsets divide by the gain, not the gain sweep's span")
    figures, _ = trim_dc.measure(run_folder(tmp_path, span=0.04))
    assert figures["trim_full_positive_mv"] == pytest.approx(25.2, rel=1e-6)


def test_range_is_the_weaker_sign_in_either_order(tmp_path):
    print("checking unequal full scales of 25.2 and 22.05 mV, each sign the weaker in turn")
    weak = STEP_V * 22.05 / 25.2
    for positive, negative in ((STEP_V, weak), (weak, STEP_V)):
        folder = tmp_path / f"case{positive:.6f}"
        folder.mkdir()
        figures, _ = trim_dc.measure(run_folder(folder, offset=offsets_of(CODES, positive, negative)))
        assert figures["trim_range_mv"] == pytest.approx(22.05, rel=1e-6)
        assert figures["trim_step_mv"] == pytest.approx(0.4, rel=1e-6)


def test_sign_that_pushes_the_wrong_way_gives_a_negative_range(tmp_path):
    print("checking a sign stuck so that both signs push the offset up")
    offset = offsets_of(np.abs(CODES))
    figures, _ = trim_dc.measure(run_folder(tmp_path, offset=offset))
    assert figures["trim_range_mv"] == pytest.approx(-25.2, rel=1e-6)


def test_msb_step_error(tmp_path):
    print("checking an MSB step 0.3 of a step long on the positive side")
    figures, _ = trim_dc.measure(run_folder(tmp_path, offset=offsets_of(CODES, dnl=0.3)))
    mean = STEP_V * 63.3 / 63
    assert figures["trim_step_error_lsb"] == pytest.approx(1.3 * STEP_V / mean - 1, rel=1e-6)
    assert figures["trim_step_mv"] == pytest.approx(1000 * mean, rel=1e-6)


def test_short_msb_step_error(tmp_path):
    print("checking an MSB step 0.6 of a step short, which the figure reads as an error, not a gain")
    figures, _ = trim_dc.measure(run_folder(tmp_path, offset=offsets_of(CODES, dnl=-0.6)))
    mean = STEP_V * 62.4 / 63
    assert figures["trim_step_error_lsb"] == pytest.approx(1 - 0.4 * STEP_V / mean, rel=1e-6)


def test_current_and_its_change_under_load(tmp_path):
    print("checking 63 LSB of 0.19 uA, 2% lower at 1.0 V differential on one side only")
    figures, _ = trim_dc.measure(run_folder(tmp_path, low={"current_scale": 0.98}))
    assert figures["dac_current_ua"] == pytest.approx((64 + 63 + 64) * 0.19 + 1e-6, rel=1e-6)
    assert figures["dac_current_change_pct"] == pytest.approx(2.0, rel=1e-6)
    figures, _ = trim_dc.measure(run_folder(tmp_path, high={"current_scale": 0.97}))
    assert figures["dac_current_change_pct"] == pytest.approx(3.0, rel=1e-6)


def test_headroom_takes_the_lower_side_in_either_order(tmp_path):
    print("checking the least source Vds and saturation margin of the two 1.0 V sweeps, in both orders")
    for high, low in (({"vds": 0.44}, {"vds": 0.7, "vdss": 0.2}), ({"vds": 0.7, "vdss": 0.2}, {"vds": 0.44})):
        figures, _ = trim_dc.measure(run_folder(tmp_path, high=high, low=low))
        assert figures["dac_vds_min_v"] == pytest.approx(0.44 - 0.3e-3, abs=1e-9)
        assert figures["dac_saturation_margin_v"] == pytest.approx(0.44 - 0.3e-3 - 0.12, abs=1e-9)


def test_capacitance_at_zero_and_its_spread(tmp_path):
    print("checking 232 fF at code 0 and one reading 1.5 fF above on TRIMN, then on TRIMP")
    probed = np.array(trim_dc.PROBED, dtype=float)
    raised = np.where(probed == 63, 233.5e-15, 232e-15)
    flat = np.full_like(probed, 232e-15)
    for probe in ({"p": flat, "n": raised}, {"p": raised, "n": flat}):
        figures, _ = trim_dc.measure(run_folder(tmp_path, probe=probe))
        assert figures["trim_cap_ff"] == pytest.approx(232.0, rel=1e-9)
        assert figures["trim_cap_change_ff"] == pytest.approx(1.5, rel=1e-6)


def test_missing_code_fails(tmp_path):
    print("checking that a sweep without code 5 fails")
    codes = CODES[CODES != 5]
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(run_folder(tmp_path, codes=codes, offset=offsets_of(codes)))


def test_fractional_code_fails(tmp_path):
    print("checking that a sweep off the whole codes fails")
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(run_folder(tmp_path, codes=CODES + 0.3, offset=offsets_of(CODES)))


def test_flat_sign_fails(tmp_path):
    print("checking that a sign with no effect fails")
    offset = np.where(CODES < 0, 0.0, offsets_of(CODES))
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(run_folder(tmp_path, offset=offset))


def test_narrow_gain_sweep_fails(tmp_path):
    print("checking that a gain sweep of 10 mV fails")
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(run_folder(tmp_path, span=0.005))


@pytest.mark.parametrize("name", ["trim_codes.raw", "trim_gain.raw", "trim_high.raw", "trim_low.raw", "trim_probe.raw"])
def test_missing_raw_file_fails(tmp_path, capsys, name):
    print(f"checking that a run with no {name} fails")
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    assert bench.main(trim_dc.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err


@pytest.mark.parametrize("drop", [("trim_high.raw", "v(xtrim.foot3)"), ("trim_codes.raw", "i(vtrimp)"),
                                  ("trim_probe.raw", "capacitance_n"), ("trim_low.raw", "v(@n.xtrim.xunit5.nsg13_hv_nmos[vdss])")])
def test_missing_vector_fails(tmp_path, drop):
    print(f"checking that {drop[0]} without {drop[1]} fails")
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(run_folder(tmp_path, drop=drop))


def test_garbled_raw_file_fails(tmp_path):
    print("checking that a cut raw file fails")
    run_folder(tmp_path)
    path = tmp_path / "trim_codes.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(tmp_path)


def test_fallen_back_operating_point_fails(tmp_path):
    print("checking that a run whose operating point fell back to a transient one fails")
    run_folder(tmp_path)
    (tmp_path / "run.log").write_text("Note: transient op started\n")
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(tmp_path)


def test_wrong_probe_codes_fail(tmp_path):
    print("checking that a capacitance probe at other codes fails")
    run_folder(tmp_path)
    probed = np.array(trim_dc.PROBED, dtype=float)
    probed[0] = -62
    raw.write(tmp_path / "trim_probe.raw", {"code": probed, "capacitance_p": np.full_like(probed, 232e-15),
                                            "capacitance_n": np.full_like(probed, 232e-15)})
    with pytest.raises(bench.MeasureError):
        trim_dc.measure(tmp_path)


def test_headroom_counts_the_fixed_source_on_trimn(tmp_path):
    print("the fixed source's drain at 0.35 V sets the least Vds while TRIMP sits at 0.6 V")
    folder = run_folder(tmp_path)
    data = raw.read(folder / "trim_low.raw")
    data["v(trimn)"] = np.full_like(data["v(trimn)"], 0.35)
    raw.write(folder / "trim_low.raw", data)
    figures, _ = trim_dc.measure(folder)
    assert figures["dac_vds_min_v"] == pytest.approx(0.35, abs=1e-9)
    assert figures["dac_saturation_margin_v"] == pytest.approx(0.35 - 0.12, abs=1e-9)


def test_headroom_leaves_out_stopped_sources():
    print("at code -63 only bits 0 and the fixed source conduct; a stopped bit's high foot is left out")
    assert [trim_dc.conducts(source, -63) for source in range(8)] == [True, False, False, False, False, False, False, True]
    assert [trim_dc.conducts(source, 63) for source in range(8)] == [True] * 8
    assert [trim_dc.conducts(source, 0) for source in range(8)] == [False] * 6 + [True, True]


def test_headroom_of_a_stopped_bit_is_not_counted(tmp_path):
    print("bit 3's foot floats at 0.47 V at code -63, where it is off; the least Vds stays 0.6 V")
    folder = run_folder(tmp_path)
    for name in ("trim_high.raw", "trim_low.raw"):
        data = raw.read(folder / name)
        off = np.round(data["v(code)"]).astype(int) == -63
        data["v(xtrim.foot3)"] = np.where(off, 0.47, data["v(xtrim.foot3)"])
        raw.write(folder / name, data)
    figures, _ = trim_dc.measure(folder)
    assert figures["dac_vds_min_v"] == pytest.approx(0.6 - 0.3e-3, abs=1e-9)
