"""Chain model tests"""

import math
import shutil
from dataclasses import replace

import numpy
import pytest

from benches import model as bench
from pewbb import blocks, model, trim

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
F0 = 5e6
R = 5e3
C = 1 / (2 * math.pi * F0 * R)
Q1 = 1 / (2 * math.cos(math.pi / 8))
Q2 = 1 / (2 * math.cos(3 * math.pi / 8))
KELVIN = 300.0


def butterworth(first=model.IDEAL, second=model.IDEAL):
    return model.Chain(model.Biquad(R / 2, Q1 * R, R, R, C, C, first, second), model.Amplifier(1e4, 1e4, first),
                       model.Biquad(2 * R, Q2 * R, R, R, C, C, first, second), KELVIN)


def test_ideal_chain_is_butterworth():
    print("ideal op-amps: fourth-order Butterworth at 5 MHz")
    chain = butterworth()
    level = numpy.abs(chain.response([1.0, F0, 20e6]))
    level_db = 20 * numpy.log10(level / level[0])
    assert level[0] == pytest.approx(1.0, rel=1e-9)
    assert level_db[1] == pytest.approx(-10 * math.log10(2), abs=1e-6)
    assert level_db[2] == pytest.approx(-10 * math.log10(1 + 4 ** 8), abs=1e-6)
    assert chain.f3db() == pytest.approx(F0, rel=1e-3)


def closed_form_q(gbw):
    """Q of BQ1 with both op-amps at gbw, to first order in 1/GBW."""
    wt = 2 * math.pi * gbw
    damping = 1 / (Q1 * R)
    first = C + (damping + 2 / R + 1 / R) / wt
    second = C + 1 / (R * wt)
    square = R * R * (first * second + damping * C / wt)
    linear = R * R * (damping * second - 2 * C * C / (square * wt))
    return math.sqrt(square) / linear


def test_q_enhancement_matches_first_order():
    gbw = 1e9
    print(f"BQ1 with {gbw / 1e6:.0f} MHz op-amps against its first-order Q")
    amplifier = model.OpAmp(math.inf, gbw)
    biquad = model.Biquad(R / 2, Q1 * R, R, R, C, C, amplifier, amplifier)
    frequency = numpy.linspace(4e6, 6e6, 200001)
    response = biquad.response(frequency)
    index = numpy.argmin(numpy.abs(numpy.degrees(numpy.angle(response)) + 90))
    q = abs(response[index]) / abs(biquad.response(1.0)[0])
    assert q > Q1 * 1.01
    assert q - Q1 == pytest.approx(closed_form_q(gbw) - Q1, rel=0.05)


def test_lone_resistor_noise_is_4ktr():
    print("a PGA with an ideal op-amp: each resistor's noise against 4kTR")
    stage = model.Amplifier(1e3, 4e3)
    _, shares = stage.output_noise([1e6], KELVIN)
    four_kt = 4 * model.BOLTZMANN * KELVIN
    # A differential pair of resistors makes twice one side's 4kTR
    assert shares["input resistor"][0] / stage.gain ** 2 / 2 == pytest.approx(four_kt * 1e3, rel=1e-9)
    assert shares["feedback resistor"][0] / 2 == pytest.approx(four_kt * 4e3, rel=1e-9)
    assert shares["op-amp"][0] == 0


def test_biquad_input_resistor_noise_at_dc():
    print("BQ1's R1 referred to its input at low frequency")
    biquad = model.Biquad(R / 2, Q1 * R, R, R, C, C)
    _, shares = biquad.output_noise([1.0], KELVIN)
    referred = shares["R1"][0] / abs(biquad.response(1.0)[0]) ** 2
    assert referred == pytest.approx(2 * 4 * model.BOLTZMANN * KELVIN * R / 2, rel=1e-6)


# An offset loop on the Butterworth chain: Rc, and an integrator of 110 kHz
RC = 40e3
LOOP_R, LOOP_C = 290e3, 5e-12


def looped(pga_gain, amplifier=model.IDEAL):
    chain = butterworth()
    return replace(chain, first=replace(chain.first, rc=RC), middle=model.Amplifier(1e4, 1e4 * pga_gain),
                   loop=model.OffsetLoop(LOOP_R, LOOP_C, amplifier))


@pytest.mark.parametrize("pga_gain", [1, 16])
def test_loop_corner_is_loop_gain_times_integrator(pga_gain):
    print(f"offset loop at a PGA gain of {pga_gain}: high-pass corner against L0 fu")
    chain = looped(pga_gain)
    # BQ1 takes the correction with gain R3/Rc, and BQ2 has gain 1/2 here. At a loop gain of 1 the
    # filter's phase lag at 1 MHz lifts the reference level, which moves the corner up by about 4%.
    expected = (R / RC) * pga_gain * 0.5 / (2 * math.pi * LOOP_R * LOOP_C)
    assert chain.highpass() == pytest.approx(expected, rel=0.01 if pga_gain == 1 else 0.05)
    assert abs(chain.response(5e6)[0]) == pytest.approx(abs(chain.open_response(5e6)[0]), rel=0.02)
    assert abs(chain.response(10.0)[0]) < 0.01 * abs(chain.open_response(10.0)[0])


def test_loop_noise_refers_rc_as_r1_squared():
    print("offset loop noise at 1 MHz: Rc as 8kT R1^2/Rc, the op-amp by R1/Rc")
    noise = 25e-9
    chain = looped(16, model.OpAmp(math.inf, math.inf, noise=noise))
    _, shares = chain.input_noise(1e6)
    four_kt = 4 * model.BOLTZMANN * KELVIN
    assert shares["loop Rc"][0] == pytest.approx(2 * four_kt * (R / 2) ** 2 / RC, rel=0.01)
    ratio = 1 / (2 * math.pi * 1e6 * LOOP_R * LOOP_C)
    assert shares["loop op-amp"][0] == pytest.approx((noise * R / 2 / RC) ** 2 * (1 + ratio ** 2), rel=0.01)
    assert shares["loop input resistors"][0] == pytest.approx(2 * four_kt * LOOP_R * ratio ** 2 * (R / 2 / RC) ** 2, rel=0.01)
    assert "loop Rc" not in butterworth().input_noise(1e6)[1]


def test_op_amp_fit_recovers_its_figures():
    print("an op-amp of 60 dB, 200 MHz and a 400 MHz second pole, fitted from its gain")
    known = model.OpAmp(1000.0, 200e6, 400e6)
    frequency = numpy.geomspace(1e4, 1e8, 41)
    fitted = model.fitted(frequency, 1 / known.inverse(frequency))
    assert fitted.a0 == pytest.approx(1000.0, rel=1e-3)
    assert fitted.gbw == pytest.approx(200e6, rel=1e-3)
    assert fitted.pole2 == pytest.approx(400e6, rel=1e-2)


def test_intercept_fit_gives_back_its_product():
    print("a stage fitted to a known IM3 product, then run in the chain")
    chain = butterworth(model.OpAmp(1e4, 200e6), model.OpAmp(1e4, 200e6))
    intercepts = tuple(model.fit_intercepts(stage, (10e6, 17e6), 0.16, 1e-4)[0] for stage in chain.stages)
    fitted = model.Chain(*chain.stages, KELVIN, intercepts)
    first = fitted.products(10e6, 17e6, 0.16)[0]
    assert first * abs(chain.first.response(3e6)[0]) == pytest.approx(1e-4, rel=1e-9)
    # Halving the tones lowers a third-order product by 18 dB
    assert fitted.im3_dbc(10e6, 17e6, 0.08) - fitted.im3_dbc(10e6, 17e6, 0.16) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_two_pair_fit_recovers_both_intercepts():
    print("products of known input and output intercepts, fitted back from two tone pairs")
    chain = butterworth(model.OpAmp(1e4, 200e6), model.OpAmp(1e4, 200e6))
    pairs = ((10e6, 17e6), (16e6, 29e6))
    for inputs, outputs in (((2.0, 2.0), (30.0, 30.0)), ((30.0, 30.0), (2.0, 2.0))):
        known = model.Chain(*chain.stages, KELVIN, (inputs, (5.0,), (5.0, 5.0)), (outputs, (math.inf,), (math.inf, math.inf)))
        measured = [known.products(*pair, 0.16)[0] * abs(chain.first.response(2 * pair[0] - pair[1])[0]) for pair in pairs]
        fitted_inputs, fitted_outputs = model.fit_intercepts(chain.first, pairs, 0.16, measured)
        assert fitted_inputs == pytest.approx(inputs, rel=1e-6)
        assert fitted_outputs == pytest.approx(outputs, rel=1e-6)


def test_fit_takes_each_tone_at_its_own_amplitude():
    print("a stage's product from unequal tones, fitted back with the tones in both orders")
    chain = butterworth(model.OpAmp(1e4, 200e6), model.OpAmp(1e4, 200e6))
    pairs = ((10e6, 17e6), (16e6, 29e6))
    inputs, outputs = 0.2, 5.0
    for amplitudes in (((0.08, 0.03), (0.035, 0.012)), ((0.03, 0.08), (0.012, 0.035))):
        measured = []
        for pair, tones in zip(pairs, amplitudes):
            frequency = numpy.array([pair[0], pair[1], 2 * pair[0] - pair[1]])
            terms = sum(numpy.array(model.distortion_terms(amplifier, numpy.array(tones))) for amplifier in chain.first.amplifiers(frequency))
            measured.append(terms[0] / inputs ** 2 + terms[1] / outputs ** 2)
        fitted_inputs, fitted_outputs = model.fit_intercepts(chain.first, pairs, amplitudes, measured)
        assert fitted_inputs == pytest.approx((inputs, inputs), rel=1e-6)
        assert fitted_outputs == pytest.approx((outputs, outputs), rel=1e-6)
        # Taken as equal tones, the same products give other intercepts
        assert model.fit_intercepts(chain.first, pairs, 0.16, measured)[0][0] != pytest.approx(inputs, rel=0.1)
    # The lower tone's amplitude counts twice in 2 f1 - f2
    frequency = numpy.array([10e6, 17e6, 3e6])
    amplifier = chain.first.amplifiers(frequency)[0]
    high, low = (numpy.array(model.distortion_terms(amplifier, numpy.array(tones))) for tones in ((0.08, 0.03), (0.03, 0.08)))
    assert high == pytest.approx(low * 8 / 3, rel=1e-9)
    with pytest.raises(model.ModelError, match="two tone amplitudes"):
        model.fit_intercepts(chain.first, pairs, ((0.08, 0.03),), measured)


def test_two_pair_fit_falls_back_to_one_mechanism():
    print("two products that no positive mix of the mechanisms gives")
    chain = butterworth(model.OpAmp(1e4, 200e6), model.OpAmp(1e4, 200e6))
    pairs = ((10e6, 17e6), (16e6, 29e6))
    inputs, outputs = model.fit_intercepts(chain.first, pairs, 0.16, [1e-4, 1e-2])
    assert math.isinf(inputs[0]) != math.isinf(outputs[0])
    with pytest.raises(model.ModelError):
        model.fit_intercepts(chain.first, pairs, 0.16, [1e-4])


def test_op_amp_noise_file_reads(tmp_path):
    shutil.copy(CASES / "model_opamp_noise.txt", tmp_path / "bq1_first_noise.txt")
    assert blocks.noise_figures(tmp_path, ["bq1_first"])["bq1_first"] == pytest.approx(5.1668806868e-09)


def test_garbled_op_amp_noise_fails(tmp_path):
    shutil.copy(CASES / "model_opamp_noise_garbled.txt", tmp_path / "bq1_first_noise.txt")
    with pytest.raises(blocks.BlockError):
        blocks.noise_figures(tmp_path, ["bq1_first"])


def test_missing_op_amp_noise_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.noise_figures(tmp_path, ["bq1_first"])


def test_missing_resistor_current_fails():
    log = "i(vl_bb_bq1_r1) = 6.378e-06\n"
    with pytest.raises(blocks.BlockError):
        blocks._read_print(log, "bb_bq1_r2")
    assert blocks._read_print(log, "bb_bq1_r1") == pytest.approx(6.378e-06)


def test_resistor_chain_is_traced():
    lines = [line.split() for line in [
        ".subckt cell inp s1a b1p",
        "XR0 inp n1 vss rppd w=1u l=8u",
        "XR1 n1 s1a vss rppd w=1u l=8u",
        "XR2 b1p s1a vss rppd w=1u l=4u",
        ".ends"]]
    assert [strip[0] for strip in blocks.chain_between(lines, "inp", "s1a")] == ["XR0", "XR1"]
    with pytest.raises(blocks.BlockError):
        blocks.chain_between(lines, "inp", "b1p")


def test_integrator_is_traced_to_its_capacitor():
    print("tracing the integrator's input strips to its summing net")
    lines = [line.split() for line in [
        ".subckt bb_dcoc inp inn outp outn",
        "x1 vdd vss sump sumn outp outn outp outn vref ib bb_ota2",
        "XRA inp mid vss rppd w=1u l=500u",
        "XRB mid sumn vss rppd w=1u l=500u",
        "XC sumn outp cap_cmim w=50u l=50u m=1",
        "XS sumn enb outp vss sg13_lv_nmos w=4u l=0.13u",
        ".ends"]]
    strips, summing, capacitors = blocks.integrator(lines)
    assert [strip[0] for strip in strips] == ["XRA", "XRB"]
    assert summing == "sumn" and [words[0] for words in capacitors] == ["XC"]
    with pytest.raises(blocks.BlockError, match="not one"):
        blocks.integrator(lines, "inn")


def test_stage_circuit_holds_trim_bits_in_order():
    print("checking the trim pins of a stage run")
    text = blocks.stage_circuit("bq1", 15, 16, 0, "vsig sig 0 dc 0", 0.6)
    levels = {line.split()[0][1:]: line.split()[-1] for line in text.splitlines() if line.startswith("vtrim")}
    assert levels["trim1_4"] == "{0*vdd}" and levels["trim1_0"] == "{1*vdd}"
    assert not any(line.startswith(("vload", "vreset_n")) for line in text.splitlines())


def curve(skew):
    """An f0 falling as 1/(30 + code), skew times 5 MHz at code 13."""
    return lambda code: skew * F0 * 43 / (30 + code)


def corners(skew1, skew2, droop, lift=1.0):
    """A chain corner at the biquads' mean f0 times lift, droop times that at 24 dB."""
    def corner(gain, trim1, trim2):
        return lift * math.sqrt(curve(skew1)(trim1) * curve(skew2)(trim2)) * (droop if gain else 1.0)
    return corner


def nearest(values, target=F0):
    return min(range(32), key=lambda code: abs(values(code) - target))


@pytest.mark.parametrize("droop, offset", [(0.7, -trim.OFFSETS), (1.4, trim.OFFSETS)])
def test_picker_moves_bq2_at_most_offsets(droop, offset):
    print(f"24 dB corner {droop} times the 0 dB one: BQ2 stops {offset:+d} codes from its own f0")
    corner = corners(1.0, 1.0, droop)
    picked = bench.trim_codes(curve(1.0), curve(1.0), corner)
    own = nearest(curve(1.0))

    # Centring the mean corner over all 32 codes would move BQ2 further
    free = min(range(32), key=lambda code: abs((corner(0, own, code) + corner(bench.HIGHEST_GAIN, own, code)) / 2 - F0))
    assert abs(free - own) > trim.OFFSETS
    assert (picked["trim1"], picked["own2"]) == (own, own)
    assert picked["trim2"] == own + offset and picked["offset"] == offset


@pytest.mark.parametrize("skew1, skew2", [(1.12, 0.9), (0.9, 1.12)])
def test_picker_trims_each_biquad_by_its_own_f0(skew1, skew2):
    print(f"BQ1 skewed by {skew1} and BQ2 by {skew2}")
    corner = corners(skew1, skew2, 0.97)
    picked = bench.trim_codes(curve(skew1), curve(skew2), corner)
    own1, own2 = nearest(curve(skew1)), nearest(curve(skew2))
    assert own1 != own2
    assert (picked["trim1"], picked["own1"], picked["own2"]) == (own1, own1, own2)

    # BQ2's code is the one within reach whose 0 dB corner lies nearest the centring aim
    lowest, highest = corner(0, own1, own2), corner(bench.HIGHEST_GAIN, own1, own2)
    goal = 2 * F0 * lowest / (lowest + highest)
    reach = range(own2 - trim.OFFSETS, own2 + trim.OFFSETS + 1)
    assert picked["aim"] == pytest.approx(goal)
    assert picked["trim2"] == min(reach, key=lambda code: abs(corner(0, own1, code) - goal))


def test_picker_keeps_a_centred_bq2():
    print("a 0 dB corner already on the centring aim keeps BQ2 at its own code")
    droop = 0.9
    corner = corners(1.0, 1.0, droop, lift=2 / (1 + droop))
    picked = bench.trim_codes(curve(1.0), curve(1.0), corner)
    assert picked["aim"] == pytest.approx(corner(0, 13, 13))
    assert (picked["trim1"], picked["trim2"], picked["offset"]) == (13, 13, 0)
