"""Chain two-tone bench"""


from pewbb import ngspice, raw, spectrum, testbench, trim

TONES = (10e6, 17e6)
PRODUCT = 3e6
AMPLITUDE = 0.16
STEP = 0.25e-9
START, STOP = 1e-6, 2e-6
SUMMING = ("xdut.xbq1.s1a", "xdut.xbq1.s1b")


def record(plot, positive, negative):
    return plot.vector("time").real, (plot.vector(f"v({positive})") - plot.vector(f"v({negative})")).real


def main():
    folder, starts, codes = trim.for_bench("im3")
    pins = testbench.static_pins(0, codes["trim1"], codes["trim2"])
    nodes = ("outp", "outn") + SUMMING

    # Run the tone pair and the reference tone at 0 dB
    plots = {}
    for name, source in (("im3_pair", testbench.two_tone(*TONES, AMPLITUDE)), ("im3_reference", testbench.one_tone(PRODUCT, AMPLITUDE))):
        print(f"running {name}", flush=True)
        body = testbench.tran_body(pins, source, name, STOP, STEP, nodes, includes=starts)
        plots[name] = raw.read(testbench.simulate(body, folder, name, minutes=25, again=25)).plot("tran")

    pair, reference = record(plots["im3_pair"], "outp", "outn"), record(plots["im3_reference"], "outp", "outn")
    ngspice.printed("im3_dbc", spectrum.im3_dbc(*pair, *reference, *TONES, START, STOP))
    ngspice.printed("out_3m_mv", 1e3 * abs(spectrum.tone(*reference, PRODUCT, START, STOP)))

    # Report the first summing node, which sets the first op-amp's distortion
    summing = record(plots["im3_pair"], *SUMMING)
    for tone in TONES:
        ngspice.printed(f"sum1_{tone / 1e6:.0f}m_mv", 1e3 * abs(spectrum.tone(*summing, tone, START, STOP)))


if __name__ == "__main__":
    ngspice.bench("im3", main, trim.TrimError)
