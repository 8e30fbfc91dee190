"""Loop opening tests"""

import numpy
import pytest

from benches import stab

# One op-amp of a flat block, with both finger orientations, its sense network and the loads on its outputs
FLAT = """.subckt bb_flat vdd vss outp outn trim0
X1 outp x1_o1p vss vss sg13_lv_nmos w=5u l=0.2u
X2 vss x1_o1p outp vss sg13_lv_nmos w=5u l=0.2u
X3 vdd x1_pref2 outp vdd sg13_lv_pmos w=2u l=0.3u
X4 outn x1_o1n vss vss sg13_lv_nmos w=5u l=0.2u
X5 outn x1_pref2 vdd vdd sg13_lv_pmos w=2u l=0.3u
X6 x1_zp outp cap_cmim l=20u w=20u
X7 outp x1_k2p cap_cmim l=40u w=40u
X8 x1_zn outn cap_cmim l=20u w=20u
X9 outp x1_mid vss rppd l=40u w=0.5u b=0
X10 outn x1_mid vss rppd l=40u w=0.5u b=0
X11 outp x1_mid cap_cmim l=6u w=6u
X12 x1_cmfb outp vss vss sg13_lv_nmos w=1u l=1u
X13 outp trim0 ma vdd sg13_lv_pmos w=1u l=0.13u
X14 ma outp cap_cmim l=8u w=8u
Cw0 outp x1_o1p 3e-15
Cw1 outp x1_mid 15e-15
Cw2 outp vss 150e-15
Cw3 outn outp 100e-15
.ends bb_flat"""

# Each line of FLAT once opened, with every driver terminal on the op-amp's side of the probes
OPENED = """.subckt bb_open vdd vss outp outn trim0
X1 x1_drivep x1_o1p vss vss sg13_lv_nmos w=5u l=0.2u
X2 vss x1_o1p x1_drivep vss sg13_lv_nmos w=5u l=0.2u
X3 vdd x1_pref2 x1_drivep vdd sg13_lv_pmos w=2u l=0.3u
X4 x1_driven x1_o1n vss vss sg13_lv_nmos w=5u l=0.2u
X5 x1_driven x1_pref2 vdd vdd sg13_lv_pmos w=2u l=0.3u
X6 x1_zp x1_drivep cap_cmim l=20u w=20u
X7 x1_drivep x1_k2p cap_cmim l=40u w=40u
X8 x1_zn x1_driven cap_cmim l=20u w=20u
X9 outp x1_mid vss rppd l=40u w=0.5u b=0
X10 outn x1_mid vss rppd l=40u w=0.5u b=0
X11 outp x1_mid cap_cmim l=6u w=6u
X12 x1_cmfb outp vss vss sg13_lv_nmos w=1u l=1u
X13 outp trim0 ma vdd sg13_lv_pmos w=1u l=0.13u
X14 ma outp cap_cmim l=8u w=8u
Cw0 x1_drivep x1_o1p 3e-15
Cw1 outp x1_mid 15e-15
Cw2 outp vss 150e-15
Cw3 outn outp 100e-15
vx1_probep x1_drivep outp dc 0 ac 0
ix1_probep 0 outp dc 0 ac 0
vx1_proben x1_driven outn dc 0 ac 0
ix1_proben 0 outn dc 0 ac 0
.ends bb_flat"""


def test_flat_drivers():
    print("opening a flat op-amp by its driver terminals")
    text, amplifiers = stab.broken(FLAT, "bb_open")
    assert amplifiers == ["x1"]
    assert text.split("\n") == OPENED.split("\n")


def test_schematic_drivers():
    print("opening an op-amp instance")
    block = ".subckt bb_block vdd vss a b outp outn\nx2 vdd vss a b outp outn outp outn vcm ib vdd vss vss bb_ota\n.ends bb_block"
    text, amplifiers = stab.broken(block, "bb_open")
    assert amplifiers == ["x2"]
    assert "x2 vdd vss a b x2_drivep x2_driven outp outn vcm ib vdd vss vss bb_ota" in text.split("\n")
    assert "vx2_proben x2_driven outn dc 0 ac 0" in text.split("\n")


def test_flat_refuses_missing_drivers():
    print("checking flat op-amps that can't be opened")
    with pytest.raises(stab.StabilityError, match="no op-amp"):
        stab.broken(FLAT.replace("x1_o1", "x1_q1"), "bb_open")
    with pytest.raises(stab.StabilityError, match="side p alone"):
        stab.broken(FLAT.replace("x1_o1n", "x1_q1n"), "bb_open")
    with pytest.raises(stab.StabilityError, match="0 Miller"):
        stab.broken(FLAT.replace("x1_zp", "x1_qp").replace("x1_k2p", "x1_qp"), "bb_open")
    with pytest.raises(stab.StabilityError, match="not one"):
        stab.broken(FLAT.replace("X2 vss x1_o1p outp", "X2 vss x1_o1p outq"), "bb_open")


def test_chain_input_is_quiet(tmp_path):
    print("checking that the probed chain's input has no AC part")
    body = stab.chain_body(4, 0, tmp_path / "probed.spice", tmp_path / "nodesets.spice", [("xpga", "x1")], "run")
    sources = [line for line in body.split("\n") if line.lower().startswith("vsig")]
    print(sources)
    assert len(sources) == 1
    assert " ac" not in sources[0].lower()


# The chain's op-amps as probe_cells() lists them
PROBES = [("xbq1", "x1"), ("xbq1", "x2"), ("xpga", "x1"), ("xbq2", "x1"), ("xbq2", "x2"), ("xdcoc", "x1")]


def test_bq2_and_integrator_probed_at_0_db_alone():
    print("choosing the probes of each gain")
    assert stab.probed_at(0, PROBES) == PROBES
    for gain in range(1, len(stab.testbench.GAINS_DB)):
        assert stab.probed_at(gain, PROBES) == PROBES[:3]
    print(stab.coverage(PROBES))
    assert stab.coverage(PROBES) == ("xbq1 (2 op-amps) at 0, 6, 12, 18, 24 dB; xpga (1 op-amp) at 0, 6, 12, 18, 24 dB; "
                                     "xbq2 (2 op-amps) at 0 dB; xdcoc (1 op-amp) at 0 dB")


def test_runs_add_the_follower():
    print("listing the runs, the integrator's op-amp last with dcoc_en low")
    planned = stab.runs(PROBES)
    assert len(planned) == 2 * len(stab.testbench.GAINS_DB) + 1
    assert all(loop == 1 for _, _, loop, _ in planned[:-1])
    assert planned[-1] == (0, stab.TRIM_ENDS[0], 0, [("xdcoc", "x1")])
    with pytest.raises(stab.StabilityError):
        stab.runs(PROBES[:-1])


def test_plot_count_follows_probes():
    print("counting the AC analyses and writes of each gain's run")
    for gain, expected in enumerate((12, 6, 6, 6, 6)):
        lines = stab.control(stab.probed_at(gain, PROBES), "run").split("\n")
        assert sum(line.startswith("ac dec") for line in lines) == expected
        assert sum(line.startswith("write run.raw") for line in lines) == expected
        injected = {line.split(".")[2] for line in lines if line.startswith("alter") and line.endswith("= 1")}
        assert injected == ({"xbq1", "xpga"} if gain else {"xbq1", "xpga", "xbq2", "xdcoc"})
        starts = {line.split()[3] for line in lines if line.startswith("ac dec")}
        assert starts == ({"1e+06"} if gain else {"1e+06", "10000"})


# An ideal differential loop: gain 100 from the feedback nodes, 1 kOhm out, a divider of 0.5 back
# to the input, so the loop gain at low frequency is 100 * 0.5 * 20k / 21k = 47.62
LOOP = """.subckt ideal_loop sp sn
ep x1_ip 0 fbn fbp 50
en x1_in 0 fbp fbn 50
rop x1_ip x1_drivep 1k
ron x1_in x1_driven 1k
{probes}
r1p outp fbp 10k
r2p fbp sp 10k
r1n outn fbn 10k
r2n fbn sn 10k
.ends ideal_loop

.subckt ideal_top sp sn
xp sp sn ideal_loop
.ends ideal_top
"""


def test_loop_gain_known_answer(tmp_path, monkeypatch):
    print("reading an ideal loop's gain with the bench's probes, runs and formula")
    from pewbb import ngspice, raw

    probes = "\n".join(line for side in "pn" for line in stab.probe("x1", side, f"x1_drive{side}", f"out{side}"))
    header, netlist = tmp_path / "header.spi", tmp_path / "netlist.spi"
    header.write_text("* test header\n.param vdd=1.2\n")
    netlist.write_text(LOOP.format(probes=probes))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    # The input drives both sides as the chain's does, from the bench's own source line
    control = stab.control([("xp", "x1")], "loop").replace(stab.testbench.FROM_NODESETS, "op")
    body = f"{stab.QUIET_SOURCE}\nep sp 0 sig 0 0.5\nen sn 0 sig 0 -0.5\nxdut sp sn ideal_top\n.control\n{control}\n.endc\n"
    plots = raw.read(ngspice.run(body, tmp_path / "run", "loop")).plots
    frequency, gain = stab.loop_gain(plots[-2], plots[-1], "xp", "x1", "diff")
    print(f"loop gain {abs(gain[0]):.3f} at {frequency[0]:g} Hz, angle {numpy.degrees(numpy.angle(gain[0])):.2f} deg")
    assert abs(gain[0]) == pytest.approx(100 * 0.5 * 20 / 21, rel=1e-3)
    assert abs(numpy.angle(gain[0])) < 1e-3


def test_every_crossing_judged_at_the_worst():
    print("reading a loop that crosses 0 dB three times")
    frequency = numpy.logspace(6, 9, 121)
    # |T| falls through 0 dB at 9 MHz (-109.5 deg), rises again at 20 MHz (-130) and falls at 79 MHz (-140)
    level = numpy.interp(numpy.log10(frequency), [6, 7, 7.6, 8.2, 9], [20, -1, 1, -1, -20])
    phase = numpy.interp(numpy.log10(frequency), [6, 7, 7.6, 8.2, 9], [-100, -110, -150, -130, -170])
    gain = 10 ** (level / 20) * numpy.exp(1j * numpy.radians(phase))
    found = stab.crossings(frequency, gain)
    print(found)
    assert [way for _, _, way in found] == ["falling", "rising", "falling"]
    assert [round(pm) for pm, _, _ in found] == [70, 50, 40]
    pm, crossing = stab.margin(found)
    assert round(pm) == 40 and 7.5e7 < crossing < 8.5e7


def test_no_crossing_fails():
    print("refusing a loop that never reaches 0 dB")
    frequency = numpy.logspace(6, 9, 41)
    with pytest.raises(stab.StabilityError, match="never crosses"):
        stab.crossings(frequency, numpy.full(41, 10.0 + 0j))
