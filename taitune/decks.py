"""Deck pieces shared by the command benches."""

PORTS = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))


def centre(band):
    return 1.8e9 + 0.2e9 * band


def time_step(frequency, steps=48):
    """Largest transient step: a little under the RF period divided by steps.

    A step that divides the 20 ns clock period (2.0 GHz at a fortieth gives exactly 12.5 ps) lands on the clock's
    breakpoints, where ngspice can stop with a timestep too small, so the step is shortened by an odd factor."""
    return 1 / frequency / steps / 1.0173


def supplies(ibias_ua=100):
    return f"""vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iibias avdd ibias {ibias_ua:.4g}u
"""


def band_pins(band, dvdd):
    return "".join(f"vband{bit} band{bit}_s 0 {dvdd * ((band >> bit) & 1)}\nrband{bit} band{bit}_s band{bit} 50\n" for bit in (0, 1))


def core(code="code"):
    """The analog top level with its logic pins held: code from the parameter named, detector and comparator idle."""
    bits = [f"{{dvdd*(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))}}" for bit in range(4)]
    lines = ["xcore rf_inp rf_inn rf_outp rf_outn ibias band0 band1 code0 code1 code2 code3",
             "+ det_rst det_sela det_selb cmp_clk cmp avdd dvdd 0 taitune_core"]
    lines += [f"vcode{bit} code{bit}_s 0 {level}\nrcode{bit} code{bit}_s code{bit} 50" for bit, level in enumerate(bits)]
    lines += ["rrst det_rst 0 50", "rsela det_sela 0 50", "rselb det_selb 0 50", "rclock cmp_clk 0 50", "ccmp cmp 0 5f"]
    return "\n".join(lines) + "\n"


def ports():
    """Four 50 ohm ports: 1 and 2 at the inputs, 3 and 4 at the outputs through dc blocks."""
    return """vp1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 rf_outp p3 1u
cblock4 rf_outn p4 1u
"""


def tone(amplitude, frequency):
    """Antiphase tones from 50 ohm per side, and the ac-coupled 50 ohm load."""
    return f"""vtonep tonep 0 dc 0 sin(0 {amplitude} {frequency} 0 0 0)
vtonen tonen 0 dc 0 sin(0 {amplitude} {frequency} 0 0 180)
rtonep tonep rf_inp 50
rtonen tonen rf_inn 50
cloadp rf_outp loadp 100p
cloadn rf_outn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50
"""


def includes(header, netlist, root, top):
    return f""".include "{header}"
.include "{netlist}"
.include "{root}/spice/ta_tank.spice"
.include "{top}"
"""
