import json
import math
from dataclasses import replace

import numpy as np
import pytest

from invel import bench, measure, model, model_blocks

# first-cut values with ideal conveyors
PROTOTYPE = {
    "a": {"r1": 2.5e3, "c1": 2.79e-12, "r2": 2.5e3, "c2": 6.18e-12, "r16": 2.5e3, "rt": 2.5e3, "r12": 78.4e3},
    "b": {"r1": 5.25e3, "c1": 4.29e-12, "r2": 1.2e3, "c2": 2.03e-12, "r16": 1.23e3, "rt": 2.0e3, "r12": 6.38e3},
}
UNIT_F = 1e-12
FREQS = np.logspace(6, math.log10(2e8), 600)
NODES = dict.fromkeys(model_blocks.NODES, 0.0)


def ideal_section(values, freqs=FREQS):
    n = freqs.size
    follower = model.ideal_conveyor(n)
    unit = np.tile(2j * math.pi * freqs * UNIT_F, (32, 1))
    return model.Section(
        s=model.ideal_conveyor(n, 2), one=model.ideal_conveyor(n, 1), two=follower, zero=follower, tee=follower,
        ret=follower, **{k: model.ideal_resistor(values[k], n) for k in ("r1", "r2", "r16", "rt", "r12")},
        c1=unit, c2=unit, arrays_c1=1, arrays_c2=1, wire=dict(NODES), c_scale=(values["c1"] / UNIT_F, values["c2"] / UNIT_F))


def ideal_filter(freqs=FREQS):
    array_y = np.tile(2j * math.pi * freqs * UNIT_F, (32, 1))
    return model.Filter(freqs=freqs, a=ideal_section(PROTOTYPE["a"], freqs), b=ideal_section(PROTOTYPE["b"], freqs),
                        out=model.ideal_conveyor(freqs.size, 1), array_y=array_y, wire={"sab": 0.0, "sbo": 0.0})


def section_fit(section, freqs=FREQS):
    omega = 2 * math.pi * freqs
    result = model.section_response(section, omega, 0, 0.0)
    return measure.fit_biquad(freqs, result["out"])


def expected(values):
    w0 = 1 / math.sqrt(values["r1"] * values["r2"] * values["c1"] * values["c2"])
    q = math.sqrt(values["r1"] * values["c1"] / (values["r2"] * values["c2"]))
    return w0 / (2 * math.pi), q


# IDEAL PROTOTYPE LIMIT
@pytest.mark.parametrize("key", ["a", "b"])
def test_ideal_section_has_prototype_f0_and_q(key):
    fit = section_fit(ideal_section(PROTOTYPE[key]))
    f0, q = expected(PROTOTYPE[key])
    assert fit["f0"] == pytest.approx(f0, rel=1e-6)
    assert fit["q"] == pytest.approx(q, rel=1e-6)


def test_ideal_sections_match_the_architecture():
    fit_a = section_fit(ideal_section(PROTOTYPE["a"]))
    fit_b = section_fit(ideal_section(PROTOTYPE["b"]))
    assert fit_a["f0"] == pytest.approx(15.32e6, rel=3e-3) and fit_a["q"] == pytest.approx(0.672, rel=3e-3)
    assert fit_b["f0"] == pytest.approx(21.46e6, rel=3e-3) and fit_b["q"] == pytest.approx(3.038, rel=3e-3)
    assert fit_b["fz"] == pytest.approx(37.88e6, rel=3e-3)


def test_ideal_section_gain_and_sign():
    values = PROTOTYPE["b"]
    omega = 2 * math.pi * FREQS
    out = model.section_response(ideal_section(values), omega, 0, 0.0)["out"]
    s = 1j * omega
    d = s ** 2 + s / (values["r1"] * values["c1"]) + 1 / (values["r1"] * values["r2"] * values["c1"] * values["c2"])
    h = -(values["rt"] / values["r12"]) * (s ** 2 + values["r12"] / (values["rt"] * values["r16"] * values["r1"]
                                                                      * values["c1"] * values["c2"])) / d
    assert np.allclose(out, h, rtol=1e-9)


def test_ideal_cascade_edge_is_20_6_mhz():
    assert model.edge(ideal_filter(), 15) == pytest.approx(20.6e6, rel=3e-3)


# COPY GAINS
def test_copy_gains_move_f0_and_q():
    values = PROTOTYPE["b"]
    section = ideal_section(values)
    section.s = section.s.scaled([1.04, 1.0])
    section.one = section.one.scaled([1.01])
    fit = section_fit(section)
    f0, q = expected(values)
    assert fit["f0"] == pytest.approx(f0 * math.sqrt(1.04 * 1.01), rel=1e-6)
    assert fit["q"] == pytest.approx(q * math.sqrt(1.01 / 1.04), rel=1e-6)


def test_tee_copy_moves_the_zero():
    values = PROTOTYPE["b"]
    section = ideal_section(values)
    section.s = section.s.scaled([1.0, 1.05])
    fit = section_fit(section)
    assert fit["fz"] == pytest.approx(section_fit(ideal_section(values))["fz"] / math.sqrt(1.05), rel=1e-6)
    assert fit["k"] == pytest.approx(section_fit(ideal_section(values))["k"] * 1.05, rel=1e-6)


# X IMPEDANCE
def test_real_zx_adds_to_its_resistor():
    values = PROTOTYPE["b"]
    section = ideal_section(values)
    section.one.zx = section.one.zx + 100.0
    longer = dict(values, r1=values["r1"] + 100.0)
    assert section_fit(section)["q"] == pytest.approx(section_fit(ideal_section(longer))["q"], rel=1e-9)


def test_shunt_at_x_matches_node_equation():
    n = 4
    conveyor = model.Conveyor(beta=np.full(n, 0.98 - 0.05j), zx=np.full(n, 40 + 60j), copies=[np.full(n, 1.01 + 0.02j)],
                              gammas=[np.full(n, 1e-5 + 0j)], y_out=[np.zeros(n)], y_in=np.zeros(n))
    y_x = 1e-3 + 2e-3j
    shunted = conveyor.shunted(y_x)
    v_y, i_node = 0.3, 2e-4
    # node: i_node = i_pin + y_x v_x, v_x = beta v_y + zx i_pin
    i_pin = (i_node - y_x * conveyor.beta[0] * v_y) / (1 + y_x * conveyor.zx[0])
    v_x = conveyor.beta[0] * v_y + conveyor.zx[0] * i_pin
    i_z = conveyor.copies[0][0] * i_pin + conveyor.gammas[0][0] * v_y
    assert shunted.beta[0] * v_y + shunted.zx[0] * i_node == pytest.approx(v_x)
    assert shunted.copies[0][0] * i_node + shunted.gammas[0][0] * v_y == pytest.approx(i_z)


def test_source_and_load_drop_out_with_ideal_conveyors():
    filt = ideal_filter()
    assert np.allclose(model.response(filt, 0, source_ohm=20e3, load_ohm=5e3),
                       model.response(filt, 0, source_ohm=1e9, load_ohm=1.0), rtol=1e-9)


def test_output_resistance_loads_the_load():
    filt = ideal_filter()
    filt.out.y_out = [np.full(FREQS.size, 1 / 5e3, dtype=complex)]
    ratio = model.response(filt, 0) / model.response(ideal_filter(), 0)
    assert np.allclose(ratio, 0.5)


# CALIBRATION REPLICA
def replica(charge=0.663e-12, c_node=0.4e-12):
    array_c = 0.31e-12 + 0.0092e-12 * np.arange(32)
    return model.Replica(array_c=array_c, arrays=3, c_node=c_node, charge=charge, start=0.36, reference=0.74)


def test_search_keeps_the_largest_code_above_the_reference():
    rep = replica()
    ramps = np.array([rep.ramp(code) for code in range(32)])
    assert np.all(np.diff(ramps) < 0)
    above = np.nonzero(ramps > rep.reference)[0]
    assert rep.search() == above.max()


def test_search_offset_and_charge_move_the_code_the_right_way():
    rep = replica()
    code = rep.search()
    assert rep.search(offset=0.01) < code
    assert rep.search(charge_scale=1.02) > code
    assert rep.search(c_scale=1.02) < code


def test_search_saturates_at_both_ends():
    assert replica(charge=1e-9).search() == 31
    assert replica(charge=1e-16).search() == 0


def test_fit_replica_recovers_its_ramp():
    true = replica()
    trials = [(code, true.ramp(code)) for code in (16, 8, 12, 14, 15)]
    fitted, rms = model.fit_replica(trials, true.array_c, 3, 0.135e-12, true.start, true.reference)
    assert rms < 1e-5
    assert fitted.c_node == pytest.approx(true.c_node, rel=5e-3, abs=0)
    assert fitted.search() == true.search()


def test_fit_replica_refuses_too_few_or_low_ramps():
    true = replica()
    with pytest.raises(ValueError):
        model.fit_replica([(16, 0.7), (8, 0.8)], true.array_c, 3, 0.1e-12, 0.36, 0.74)
    with pytest.raises(ValueError):
        model.fit_replica([(16, 0.3), (8, 0.8), (12, 0.75)], true.array_c, 3, 0.1e-12, 0.36, 0.74)


# BLOCK RECORDS
def test_spice_numbers():
    assert model_blocks.spice_number("300f") == pytest.approx(300e-15, rel=1e-9, abs=0)
    assert model_blocks.spice_number("1.1436e-13") == pytest.approx(1.1436e-13, rel=1e-9, abs=0)
    assert model_blocks.spice_number("2.5k") == pytest.approx(2500)
    assert model_blocks.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        model_blocks.spice_number("abc")


def test_node_capacitance_sums_both_ends():
    body = "Cw1 v1 t 2f\ncw_v1 v1 vss 300f\nCw2 x1 vss 1e-15\nxr1 x1 s vss rppd w=1u l=2u\n"
    total = model_blocks.node_capacitance(body, ["v1", "t", "x1", "s"])
    assert {node: 1e15 * c for node, c in total.items()} == pytest.approx({"v1": 302, "t": 2, "x1": 1, "s": 0})


def test_node_capacitance_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        model_blocks.node_capacitance("cw_v1 v1 vss lots\n", ["v1"])


def test_two_port_is_recovered_from_three_excitations():
    n = 3
    zx, beta, gain, gamma, y_in, y_out = 30 + 50j, 0.97 - 0.1j, 1.02 + 0.03j, 2e-5j, 1e-6j, 2e-6 + 1e-6j
    values = {}
    for variant, copies in model_blocks.VARIANTS.items():
        for excite in ("x", "y", "z"):
            tag = f"{variant}_{excite}"
            v_y = 1.0 if excite == "y" else 0.0
            v_z = 1.0 if excite == "z" else 0.0
            # the X returns through 2 kohm to ground, or takes a 1 A injection
            i_x = 1.0 if excite == "x" else -beta * v_y / (2e3 + zx)
            v_x = beta * v_y + zx * i_x
            values[f"v(x_{tag})"] = np.full(n, v_x)
            values[f"v(y_{tag})"] = np.full(n, v_y)
            values[f"i(vax_{tag})"] = np.full(n, i_x)
            values[f"i(vy_{tag})"] = np.full(n, -y_in * v_y)
            for k in range(copies):
                values[f"i(vz{k}_{tag})"] = np.full(n, -(gain * i_x + gamma * v_y + y_out * v_z))
    ports = model_blocks.conveyor_two_ports(values)
    for variant, copies in model_blocks.VARIANTS.items():
        conveyor = ports[variant]
        assert conveyor.zx == pytest.approx(np.full(n, zx))
        assert conveyor.beta == pytest.approx(np.full(n, beta))
        assert conveyor.y_in == pytest.approx(np.full(n, y_in))
        assert len(conveyor.copies) == copies
        for k in range(copies):
            assert conveyor.copies[k] == pytest.approx(np.full(n, gain))
            assert conveyor.gammas[k] == pytest.approx(np.full(n, gamma))
            assert conveyor.y_out[k] == pytest.approx(np.full(n, y_out))


DRAWN = """X1 v1 net_a cap_cmim l=2.45u w=2.45u
X2 net_a c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
X3 v1 vss cap_cmim l=14.23u w=14.23u
X4 x1_f1 x1 x1_tail vss sg13_lv_nmos w=4u l=0.5u
Cw1 net_a c1 2f
Cw2 net_a x1 3f
Cw3 v1 net_a 4f
Cw4 v1 x1 5f
Cw5 c0 out 6f
"""


def test_array_network_takes_the_arrays_and_their_own_capacitors():
    elements, nets = model_blocks.array_network(DRAWN)
    assert {"v1", "net_a", "c0"} <= nets and "x1" not in nets and "x1_f1" not in nets
    assert elements[:3] == DRAWN.splitlines()[:2] + [DRAWN.splitlines()[2]]
    capacitors = elements[3:]
    # the far end of a bottom plate's or bit line's capacitor to another net goes to ground
    assert capacitors == ["Cw1 net_a c1 2f", "Cw2 net_a 0 3f", "Cw3 v1 net_a 4f", "Cw5 c0 0 6f"]


def test_node_capacitance_leaves_out_the_array_nets():
    _, nets = model_blocks.array_network(DRAWN)
    total = model_blocks.node_capacitance(DRAWN, ["v1", "x1"], nets - {"v1", "v2"})
    assert {node: 1e15 * c for node, c in total.items()} == pytest.approx({"v1": 5, "x1": 5})
    assert 1e15 * model_blocks.node_capacitance(DRAWN, ["x1"])["x1"] == pytest.approx(8)


# NOISE
NOISE_FREQS = np.logspace(4, math.log10(2e7), 67)
KELVIN = 300.15
FOUR_KT = 4 * model.BOLTZMANN * KELVIN


def test_noiseless_model_gives_zero():
    filt = ideal_filter(NOISE_FREQS)
    shares = model.input_noise(filt, 15, kelvin=0.0)
    assert all(np.all(share == 0) for share in shares.values())
    assert math.sqrt(sum(model.integrated(NOISE_FREQS, share) ** 2 for share in shares.values())) == 0
    warm = model.input_noise(filt, 15, kelvin=KELVIN)
    assert sum(model.integrated(NOISE_FREQS, share) for share in warm.values()) > 0


def test_lone_resistor_at_the_summing_node_gives_4kt_over_r():
    filt = ideal_filter(NOISE_FREQS)
    ohms = 7.5e3
    # R1's far shunt sits on section A's summing node, where the signal enters
    filt.a.r1 = model.Resistor(filt.a.r1.y, np.full(NOISE_FREQS.size, 1 / ohms, dtype=complex))
    share = model.input_noise(filt, 15, KELVIN)["resistor a_r1_shunt_far"]
    assert share == pytest.approx(np.full(NOISE_FREQS.size, FOUR_KT / ohms), rel=1e-9)
    assert model.integrated(NOISE_FREQS, share) == pytest.approx(
        math.sqrt(FOUR_KT / ohms * (NOISE_FREQS[-1] - NOISE_FREQS[0])), rel=1e-9)


def lossy_filter(freqs=FREQS):
    """The ideal cascade with a complex Z_X and a finite z output on every conveyor."""
    filt = ideal_filter(freqs)
    n = freqs.size
    for section in (filt.a, filt.b):
        for name in ("s", "one", "two", "zero", "tee", "ret"):
            conveyor = getattr(section, name)
            setattr(section, name, replace(conveyor, zx=np.full(n, 40 + 25j),
                                                 y_out=[np.full(n, 2e-6 + 1e-7j)] * len(conveyor.copies)))
    return filt


def test_injection_at_s_is_the_signal():
    filt = lossy_filter()
    result = model.cascade(filt, 15, model.injection(("a", "s", 1.0)))
    assert np.allclose(result["iout"] / (1 - result["v_s"] / bench.SOURCE_OHM), model.response(filt, 15),
                       rtol=1e-12)
    assert np.allclose(model.cascade(filt, 15, model.injection((None, "sab", 1.0)))["iout"],
                       model.cascade(filt, 15, model.injection(("b", "s", 1.0)))["iout"], rtol=1e-12)


@pytest.mark.parametrize("key", ["a", "b"])
@pytest.mark.parametrize("y, near, far, resistor", [("y_1", "x1", "s", "r1"), ("y_2", "x2", "s", "r2"),
                                                    ("y_0", "x0", None, "r16"), ("y_t", "xt", None, "r12"),
                                                    ("y_ret", "vret", "t", "rt")])
def test_y_voltage_equals_its_norton_current_across_the_resistor(key, y, near, far, resistor):
    filt = lossy_filter()
    volts = 1e-6
    current = volts * getattr(getattr(filt, key), resistor).y
    far_place = (key, far) if far else (None, "sab" if key == "a" else "sbo")
    # with beta at 1, a voltage in series with Y raises the X end of the resistor by the same amount
    thevenin = model.cascade(filt, 15, model.injection((key, y, volts)))["iout"]
    norton = model.cascade(filt, 15, model.injection((key, near, -current), (*far_place, current)))["iout"]
    assert np.allclose(thevenin, norton, rtol=1e-9)


def test_integrated_follows_a_power_law():
    freqs = np.logspace(4, math.log10(2e7), 67)
    assert model.integrated(freqs, np.full(freqs.size, 4e-24)) == pytest.approx(math.sqrt(4e-24 * (2e7 - 1e4)))
    assert model.integrated(freqs, 1e-18 / freqs) == pytest.approx(math.sqrt(1e-18 * math.log(2e3)))
    assert model.integrated(freqs, 1e-30 * freqs) == pytest.approx(math.sqrt(1e-30 * (2e7 ** 2 - 1e4 ** 2) / 2))


def test_integrated_refuses_a_short_sweep_or_a_bad_density():
    freqs = np.logspace(5, math.log10(2e7), 40)
    with pytest.raises(ValueError):
        model.integrated(freqs, np.full(freqs.size, 1e-24))
    full = np.logspace(4, math.log10(2e7), 67)
    with pytest.raises(ValueError):
        model.integrated(full, np.full(full.size, -1e-24))
    with pytest.raises(ValueError):
        model.integrated(full, np.full(full.size, np.nan))


def test_corner_temperature_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -20\n.param vdd=1.08\n")
    corner = type("Corner", (), {"header": str(header)})
    assert model_blocks.corner_kelvin(corner) == pytest.approx(253.15)
    header.write_text(".param vdd=1.08\n")
    with pytest.raises(SystemExit):
        model_blocks.corner_kelvin(corner)


def test_noise_records_need_a_plot_each():
    keys = [key for key, _, _ in model_blocks.noise_outputs()]
    good = "".join(f"noise record {key} noise{2 * i + 1}\n" for i, key in enumerate(keys))
    model_blocks.check_noise_records(good)
    with pytest.raises(SystemExit):
        model_blocks.check_noise_records(good.replace(f"noise record {keys[-1]} ", "skipped "))
    with pytest.raises(SystemExit):
        model_blocks.check_noise_records(good.replace("noise3", "noise1"))
    with pytest.raises(SystemExit):
        model_blocks.check_noise_records(good.replace("noise3", "ac2"))


def test_read_spectrum_squares_and_refuses_a_bad_record(tmp_path):
    grid = np.logspace(4, math.log10(2e7), 67)
    steps = 1e4 * 10 ** (np.arange(67) / 20)      # .noise's own grid, up to 0.3% off the .ac grid
    record = tmp_path / "spectrum.txt"
    np.savetxt(record, np.column_stack([steps, 2e-12 * np.ones(67)]))
    assert model_blocks.read_spectrum(record, grid) == pytest.approx(np.full(67, 4e-24))
    np.savetxt(record, np.column_stack([steps[:-1], 2e-12 * np.ones(66)]))
    with pytest.raises(SystemExit):
        model_blocks.read_spectrum(record, grid)
    np.savetxt(record, np.column_stack([steps, np.full(67, np.nan)]))
    with pytest.raises(SystemExit):
        model_blocks.read_spectrum(record, grid)
    with pytest.raises(SystemExit):
        model_blocks.read_spectrum(tmp_path / "missing.txt", grid)


# EDGE BUDGET
LSB = 0.0142
CENTRE_CODE = 15


def trimmed_filter(freqs=FREQS):
    """The ideal cascade with every capacitor on a trim array that grows one LSB a code."""
    filt = ideal_filter(freqs)
    array = 2j * math.pi * freqs * UNIT_F * (1 + LSB * (np.arange(32) - CENTRE_CODE))[:, None]
    for section in (filt.a, filt.b):
        section.c1, section.c2 = array, array
    filt.array_y = array
    return filt


def scaled_edge(filt, code):
    """The ideal cascade's edge at a fractional code, since every pole scales with the arrays."""
    return model.edge(filt, CENTRE_CODE) / (1 + LSB * (code - CENTRE_CODE))


def percent(hz):
    return 100 * hz / model.TARGET_HZ


def test_fractional_code_interpolates_the_arrays():
    filt = trimmed_filter()
    assert model.fractional_edge(filt, 12) == pytest.approx(model.edge(filt, 12), rel=1e-12)
    assert model.fractional_edge(filt, 15.5) == pytest.approx(scaled_edge(filt, 15.5), rel=2e-4)
    assert model.fractional_edge(filt, -0.5) == pytest.approx(scaled_edge(filt, -0.5), rel=2e-4)


UNITY = {key: dict.fromkeys(model.RESISTOR_NAMES, 1.0) for key in ("a", "b")}
# conveyor feeding each section resistor: one drives R1, two R2, zero R16, tee R12 and ret returns RT
DRIVES = {"one": "r1", "two": "r2", "zero": "r16", "tee": "r12", "ret": "rt"}


def budget(filt, balance=CENTRE_CODE, on_target=CENTRE_CODE, factors=UNITY, **options):
    return model.edge_budget(filt, CENTRE_CODE, balance, on_target, factors, **options)


def predistorted(filt, factors):
    """The filter with each section resistor multiplied by its factor."""
    return model.undistorted(filt, {key: {name: 1 / value for name, value in section.items()}
                                    for key, section in factors.items()})


def test_ideal_model_gives_zero_for_every_term():
    filt = trimmed_filter()
    terms = budget(filt, target_hz=model.edge(filt, CENTRE_CODE))
    assert set(terms) == set(model.BUDGET_TERMS)
    assert all(value == pytest.approx(0, abs=1e-9) for value in terms.values())


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_replica_error_maps_to_minus_its_share_of_the_edge(error):
    filt = trimmed_filter()
    high = CENTRE_CODE + error / LSB
    terms = budget(filt, balance=high)
    assert terms["replica"] == pytest.approx(percent(scaled_edge(filt, high) - scaled_edge(filt, CENTRE_CODE)),
                                             abs=0.01)
    assert terms["replica"] == pytest.approx(-100 * error, abs=0.03)


def test_quantization_is_the_code_against_the_balance():
    filt = trimmed_filter()
    terms = budget(filt, balance=CENTRE_CODE + 0.5, on_target=CENTRE_CODE + 0.5)
    assert terms["replica"] == pytest.approx(0, abs=1e-9)
    assert terms["quantization"] == pytest.approx(percent(model.edge(filt, CENTRE_CODE)
                                                          - scaled_edge(filt, CENTRE_CODE + 0.5)), abs=0.01)
    assert terms["quantization"] == pytest.approx(100 * LSB / 2, abs=0.03)


def test_ideal_conveyors_with_predistorted_resistors_show_the_predistortion():
    factors = {key: dict(UNITY[key], r1=0.97, r2=1.02, r16=1.02) for key in ("a", "b")}
    filt = predistorted(trimmed_filter(), factors)
    terms = budget(filt, factors=factors)
    assert terms["conveyor"] == pytest.approx(percent(model.edge(filt, CENTRE_CODE)
                                                      - model.edge(trimmed_filter(), CENTRE_CODE)), abs=1e-9)
    assert abs(terms["conveyor"]) > 0.1
    assert terms["rout"] == pytest.approx(0, abs=1e-9)


def with_x_resistance(filt, share):
    """The filter with each conveyor that drives a section resistor given share of its prototype value as R_X."""
    for key, section in (("a", filt.a), ("b", filt.b)):
        for name, resistor in DRIVES.items():
            ohms = np.full(FREQS.size, share * PROTOTYPE[key][resistor], dtype=complex)
            setattr(section, name, replace(getattr(section, name), zx=ohms))
    return filt


@pytest.mark.parametrize("share", [0.01, 0.05])
def test_resistors_short_by_the_x_resistance_give_no_conveyor_term(share):
    # on unpredistorted resistors the X resistance lowers the edge by about its share
    assert budget(with_x_resistance(trimmed_filter(), share))["conveyor"] == pytest.approx(-100 * share, rel=0.1)
    factors = {key: dict.fromkeys(model.RESISTOR_NAMES, 1 - share) for key in ("a", "b")}
    filt = with_x_resistance(predistorted(trimmed_filter(), factors), share)
    assert model.edge(filt, CENTRE_CODE) == pytest.approx(model.edge(trimmed_filter(), CENTRE_CODE), rel=1e-12)
    assert budget(filt, factors=factors)["conveyor"] == pytest.approx(0, abs=1e-9)


def loop_delay_factors(seconds):
    """Factors on R1, and on R2 with R16, R12 on both, that hold each section's denominator to first order in
    a Y-to-X delay of its two loop conveyors.

    With beta = 1 - s tau, s^2 + beta1 k1 s + beta1 beta2 k0 is (1 - tau k1) times
    s^2 + (k1 - 2 tau k0)/(1 - tau k1) s + k0/(1 - tau k1), with k1 = 1/(R1 C1) and k0 = 1/(R1 R2 C1 C2).
    """
    factors = {}
    for key in ("a", "b"):
        values = PROTOTYPE[key]
        k1p = 1 / (values["r1"] * values["c1"])
        k0p = k1p / (values["r2"] * values["c2"])
        k1, k0 = k1p, k0p
        for _ in range(50):
            k1 = (k1p + 2 * seconds * k0) / (1 + seconds * k1p)
            k0 = k0p * (1 - seconds * k1)
        f1, f2 = k1p / k1, k1 / k1p * k0p / k0
        factors[key] = {"r1": f1, "r2": f2, "r16": f2, "rt": 1.0, "r12": f1 * f2}
    return factors


def test_resistors_that_cancel_a_conveyor_delay_give_a_conveyor_term_near_zero():
    seconds = 100e-12
    delay = np.exp(-2j * math.pi * FREQS * seconds)
    late = model.with_conveyors(trimmed_filter(), lambda c: c)
    for section in (late.a, late.b):
        for name in ("one", "two"):
            setattr(section, name, replace(getattr(section, name), beta=delay))
    uncorrected = budget(late)["conveyor"]
    factors = loop_delay_factors(seconds)
    corrected = predistorted(late, factors)
    assert abs(uncorrected) > 1.0
    assert budget(corrected, factors=factors)["conveyor"] == pytest.approx(0, abs=0.02 * abs(uncorrected))
    # the factors leave the edge where the ideal prototype has it
    assert model.edge(corrected, CENTRE_CODE) == pytest.approx(model.edge(trimmed_filter(), CENTRE_CODE), rel=2e-3)


def test_every_part_of_the_two_port_counts_in_the_conveyor_term():
    for change in (lambda c: replace(c, zx=c.zx + 50.0),
                   lambda c: replace(c, beta=c.beta * np.exp(-1j * np.radians(0.3))),
                   lambda c: c.scaled([1.01] * len(c.copies)),
                   lambda c: replace(c, gammas=[g + 2e-6 for g in c.gammas]),
                   lambda c: replace(c, y_in=c.y_in + 2j * math.pi * FREQS * 50e-15)):
        terms = budget(model.with_conveyors(trimmed_filter(), change))
        assert abs(terms["conveyor"]) > 0.02
        assert terms["rout"] == pytest.approx(0, abs=1e-9)


def test_rout_lowers_the_edge_and_leaves_capacitance_alone():
    filt = trimmed_filter()
    capacitive = model.with_conveyors(filt, lambda c: replace(c, y_out=[np.full(FREQS.size, 1e-6j)] * len(c.copies)))
    assert budget(capacitive)["rout"] == pytest.approx(0, abs=1e-9)
    lossy = model.with_conveyors(filt, lambda c: replace(c, y_out=[np.full(FREQS.size, 1 / 300e3 + 0j)]
                                                         * len(c.copies)))
    terms = budget(lossy)
    assert terms["rout"] < -0.1
    # r_out is not a part of the conveyor term
    assert terms["conveyor"] == pytest.approx(0, abs=1e-9)


def test_terms_add_up_to_the_total():
    filt = lossy_filter()
    for section in (filt.a, filt.b):
        section.c1 = section.c2 = trimmed_filter().a.c1
        section.s = section.s.scaled([1.02, 0.99])
    factors = {key: {name: 1 + 0.01 * index for index, name in enumerate(model.RESISTOR_NAMES)} for key in ("a", "b")}
    terms = model.edge_budget(filt, 14, 15.2, 14.6, factors)
    assert terms["total"] == pytest.approx(percent(model.edge(filt, 14) - model.TARGET_HZ), rel=1e-12)
    parts = ("replica", "quantization", "conveyor", "rout", "rest")
    assert sum(terms[name] for name in parts) == pytest.approx(terms["total"], abs=1e-12)
    assert terms["replica"] < 0 < terms["quantization"]


@pytest.mark.parametrize("garble", [
    lambda f: f.pop("b"),
    lambda f: f["a"].pop("r16"),
    lambda f: f["a"].update(r1=0.0),
    lambda f: f["b"].update(r2=-1.1),
    lambda f: f["b"].update(r12=float("nan")),
    lambda f: f["a"].update(rt="x"),
    lambda f: f.update(a=None),
])
def test_budget_refuses_missing_or_garbled_factors(garble):
    factors = {key: dict(section) for key, section in UNITY.items()}
    garble(factors)
    with pytest.raises(ValueError):
        budget(trimmed_filter(), factors=factors)


def test_predistortion_factors_are_the_drawn_ones(monkeypatch):
    factors = model_blocks.predistortion_factors()
    assert set(factors) == {"a", "b"} and all(set(section) == set(model.RESISTOR_NAMES) for section in factors.values())
    assert factors["b"]["r1"] == pytest.approx(0.8726 * 0.9534) and factors["b"]["r2"] == pytest.approx(0.9572 * 0.9534)
    # a resistor drawn at another length than size_biquad's predistorted value refuses the factors
    monkeypatch.setattr(bench, "geometry", lambda cell, name: "w=1u l=3.00u")
    with pytest.raises(ValueError):
        model_blocks.predistortion_factors()
    monkeypatch.setattr(bench, "geometry", lambda cell, name: "w=1u")
    with pytest.raises(ValueError):
        model_blocks.predistortion_factors()


# BALANCE AND TARGET CODES
def linear_trials(balance, tap=0.74, slope=-0.006, codes=(16, 8, 12, 10, 11)):
    return [(code, tap + slope * (code - balance), tap) for code in codes]


def test_balance_code_is_where_the_ramp_meets_the_tap():
    trials = linear_trials(10.3)
    assert model.balance_code(trials) == pytest.approx(10.3)
    assert model.balance_code(trials[::-1]) == pytest.approx(10.3)
    # each trial is weighed against its own tap reading
    shifted = [(code, ramp + 0.002 * (code == 10), tap + 0.002 * (code == 10)) for code, ramp, tap in trials]
    assert model.balance_code(shifted) == pytest.approx(10.3)


def test_balance_code_extrapolates_at_the_ends():
    assert model.balance_code(linear_trials(31.4, codes=(16, 24, 28, 30, 31))) == pytest.approx(31.4)
    assert model.balance_code(linear_trials(-0.3, codes=(16, 8, 4, 2, 1))) == pytest.approx(-0.3)
    with pytest.raises(ValueError):
        model.balance_code(linear_trials(5, codes=(16,)))


def test_code_for_inverts_a_rising_capacitance():
    capacitance = 1e-12 * (1 + LSB * np.arange(32))
    assert model.code_for(capacitance, 1e-12 * (1 + LSB * 7.25)) == pytest.approx(7.25)
    assert model.code_for(capacitance, 1e-12 * (1 + LSB * 32.5)) == pytest.approx(32.5)
    with pytest.raises(ValueError):
        model.code_for(capacitance[::-1], 1e-12)


def test_replica_codes_put_a_replica_one_percent_high_above_target():
    filt = trimmed_filter()
    c_wire = 0.135e-12
    capacitance = model_blocks.replica_capacitance(filt, c_wire)
    assert capacitance[CENTRE_CODE] == pytest.approx(3 * UNIT_F + c_wire, rel=1e-9)
    ohms = 25e3
    target = ohms * capacitance[CENTRE_CODE] / 1.01
    balance, on_target, error = model_blocks.replica_codes(filt, ohms, c_wire, linear_trials(CENTRE_CODE), target)
    assert balance == pytest.approx(CENTRE_CODE)
    assert error == pytest.approx(0.01, rel=1e-6)
    assert on_target < balance


# SEARCH RECORD
def write_search(path, **changes):
    record = {"code": 11, "vdd": 1.2, "trials": [[code, ramp, tap] for code, ramp, tap in linear_trials(11.4)]}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def test_read_search_reads_a_good_record(tmp_path):
    search = model_blocks.read_search(write_search(tmp_path / "model_search.json"))
    assert search["code"] == 11 and search["vdd"] == 1.2
    assert [code for code, _, _ in search["trials"]] == [16, 8, 12, 10, 11]


@pytest.mark.parametrize("garble", [
    lambda path: path.unlink(),
    lambda path: path.write_text('{"code": 11, "trials": [[16, 0.7'),
    lambda path: write_search(path, trials=[[16, 0.73], [8, 0.76], [12, 0.75], [10, 0.75], [11, 0.74]]),
    lambda path: write_search(path, trials=[[16, 0.73, 0.74], [8, "nan", 0.74], [12, 0.75, 0.74], [10, 0.75, 0.74],
                                            [11, 0.74, 0.74]]),
    lambda path: write_search(path, trials=[[16, 0.73, 0.74], [8, 0.76, 0.74], [12, 0.75, 0.74]]),
    lambda path: write_search(path, trials=[[16, 0.73, 0.74], [8, 0.76, 0.74], [4, 0.75, 0.74], [10, 0.75, 0.74],
                                            [11, 0.74, 0.74]]),
    lambda path: write_search(path, code=14),
    lambda path: write_search(path, vdd=None),
])
def test_read_search_refuses_a_missing_or_garbled_record(tmp_path, garble):
    path = write_search(tmp_path / "model_search.json")
    garble(path)
    with pytest.raises(ValueError):
        model_blocks.read_search(path)


def test_with_rout_divides_the_conductance_and_the_feedthrough():
    n = FREQS.size
    conveyor = model.ideal_conveyor(n, 1)
    conveyor = replace(conveyor, y_out=[np.full(n, 1e-5 + 1e-4j)], gammas=[np.full(n, 2e-5 + 0j)])
    better = model.with_rout(conveyor, 4.0)
    assert np.allclose(better.y_out[0], 2.5e-6 + 1e-4j)
    assert np.allclose(better.gammas[0], 5e-6)
    assert np.allclose(better.copies[0], conveyor.copies[0])
