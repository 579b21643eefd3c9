"""ngspice decks of the model bench, typed out around the cells that signoff supplies."""

ELEMENTS = 19
UNARY = 15
WEIGHTS = [16] * UNARY + [1, 2, 4, 8]


def element_on(code, element):
    """Whether an element steers to outp at a code."""
    if element < UNARY:
        return code >> 4 > element
    return (code >> (element - UNARY)) & 1 == 1


def front(header, netlist, root):
    """Supplies, reference, bias, clock buffer, core and loads, in the order
    that every deck of the bench shares, so that the kit draws the same
    mismatch for them in each."""
    gates = " ".join(f"gp{k} gn{k}" for k in range(ELEMENTS))
    return f"""\
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.include {root}/build/wires.spice

* supplies
vdda vdda 0 dc {{vdd}} ac 1
vddd vddd 0 {{vddd}}

* blocks
xref vdda iref refsource
xbias vdda vddd 0 iref en fast vbn vcn ivlow bias
xclkbuf vddd 0 clk en ivlow clk_l vlow clkbuf
xcore outp outn vbn vcn 0 {gates} core
xbias_wires 0 vbn vcn ivlow en fast bias_wires

* loads, sensed between the resistor and the pin
xrp loadp vdda 0 rppd w=20e-6 l=3.58e-6 b=0
xrn loadn vdda 0 rppd w=20e-6 l=3.58e-6 b=0
vsensep loadp outp 0
vsensen loadn outn 0
cmixp outp 0 0.5p
cmixn outn 0 0.5p
"""


def static_deck(header, netlist, root, fast_ns, stop_ns):
    """Static sweep, output conductance, ripple gain and the bias wake-up."""
    lines = [
        "iritxdac model bench: static sweep, conductance, ripple and wake-up",
        front(header, netlist, root),
        "* en and fast: the dc sources hold them on and slow in the sweeps, and are",
        "* zeroed for the transient, where the steps act as ctrl drives them",
        f"ven en_step 0 pwl(0 0 {EN_RISE_NS - 0.05}n 0 {EN_RISE_NS + 0.05}n {{vddd}})",
        "ven_dc en en_step {vddd}",
        f"vfast fast_step 0 pwl(0 {{vddd}} {fast_ns}n {{vddd}} {fast_ns + 0.1}n 0)",
        "vfast_dc fast fast_step {-vddd}",
        "vclk clk 0 0",
        "",
        "* switch gates at the drivers' levels, decoded from the swept code;",
        "* every gate moves over the middle half of a code (see the dnl bench)",
        ".func blend(x) {min(max(2 * (x - floor(x)) - 0.5, 0), 1)}",
        ".func unary(k, t) {k >= t ? 1 : 0}",
        ".func bit(k, w) {floor(k / w) - 2 * floor(k / (2 * w))}",
        ".func unary_on(x, t) {unary(floor(x), t) + (unary(floor(x) + 1, t) - unary(floor(x), t)) * blend(x)}",
        ".func bit_on(x, w) {bit(floor(x), w) + (bit(floor(x) + 1, w) - bit(floor(x), w)) * blend(x)}",
        "vcode code 0 0",
    ]
    for k in range(ELEMENTS):
        on = f"unary_on(v(code), {16 * (k + 1)})" if k < UNARY else f"bit_on(v(code), {WEIGHTS[k]})"
        lines.append(f"bgp{k} gp{k} 0 v = v(vlow) + (v(vddd) - v(vlow)) * {on}")
        lines.append(f"bgn{k} gn{k} 0 v = v(vddd) - (v(vddd) - v(vlow)) * {on}")
    lines += [
        "",
        "* differential sink current, noiseless, for .noise",
        "bdiff diff 0 v = i(vsensen) - i(vsensep)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "",
        "* output conductance at code 0, each pin moved 50 mV either way; first,",
        "* so that the full-scale check below ends a faulty run early",
        "dc vsensep -0.05 0.05 0.1 vsensen -0.05 0.05 0.1",
        "let swept_p = i(vsensep)",
        "let swept_n = i(vsensen)",
        "let gp_empty = (swept_p[0] - swept_p[1]) / 0.1",
        "let gn_full = (swept_n[0] - swept_n[2]) / 0.1",
        "print gp_empty gn_full",
        "",
        "* The line through codes 0 and 255 hides a scaled array, so the full",
        "* scale, all units on outn at code 0, is held to 2 mA within 10 %: the",
        "* corners move it by 4 % and the bias mirror's mismatch by up to 3 % more.",
        "let full_scale_ma = mean(swept_n) * 1000",
        "print full_scale_ma",
        "if full_scale_ma < 1.8 or full_scale_ma > 2.2",
        "  echo \"model: full scale $&full_scale_ma mA, outside 1.8 to 2.2 mA\"",
        "  quit 1",
        "end",
        "",
        "* transfer; every second point is a whole code",
        "dc vcode 0 255 0.5",
        "wrdata transfer.txt i(vsensep) i(vsensen) v(outp) v(outn)",
        "",
        "* conductance and ripple gain at 10 MHz at code 255",
        "alter vcode dc = 255",
        "dc vsensep -0.05 0.05 0.1 vsensen -0.05 0.05 0.1",
        "let swept_p = i(vsensep)",
        "let swept_n = i(vsensen)",
        "let gp_full = (swept_p[0] - swept_p[1]) / 0.1",
        "let gn_empty = (swept_n[0] - swept_n[2]) / 0.1",
        "print gp_full gn_empty",
        "ac lin 1 10meg 10meg",
        "let ripple_p_full = real(i(vsensep))",
        "let ripple_n_full = real(i(vsensen))",
        "print ripple_p_full ripple_n_full",
        "",
        "* output noise at full scale, where the bias's noise reaches the output",
        "noise v(diff) vdda dec 10 1k 100meg",
        "let noise_full_rms = onoise_total",
        "print noise_full_rms",
        "",
        "* vdda ripple gain and output noise over the first Nyquist zone, at mid-scale",
        "alter vcode dc = 128",
        "ac lin 1 10meg 10meg",
        "let ripple_p_mid = real(i(vsensep))",
        "let ripple_n_mid = real(i(vsensen))",
        "print ripple_p_mid ripple_n_mid",
        "noise v(diff) vdda dec 10 1k 100meg",
        "let noise_rms = onoise_total",
        "print noise_rms",
        "rusage",
        "",
        "* wake-up of bias and array at mid-scale, en at 1 ns",
        "alter ven_dc dc = 0",
        "alter vfast_dc dc = 0",
        f"tran 0.5n {stop_ns}n",
        "wrdata wake.txt i(vsensep) i(vsensen)",
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Each element turns off in a step of the same elements that turned it on,
# so its two delays are read with the same load on vlow and the supplies.
STEP_CODES = [0, 1, 3, 7, 15, 31, 255, 31, 15, 7, 3, 1, 0]
PERIOD_NS = 2.0
EN_RISE_NS = 1.05


def falling_edge_ns(index):
    """Middle of the falling clock edge that captures the step deck's code index."""
    return 0.525 + PERIOD_NS / 2 + index * PERIOD_NS


def step_deck(header, netlist, root):
    """Steps that switch b0, b1, b2, b3 and u0 alone and then u1 to u14, and
    back in the reverse order, each captured by the latches on a falling
    clock edge."""
    lines = [
        "iritxdac model bench: element steps through the drivers",
        front(header, netlist, root),
        "* the default sparse solver takes about nine times as long with the",
        "* drivers; reltol as in the whole-circuit decks",
        ".options klu reltol=1e-3",
        "ven en 0 {vddd}",
        "vfast fast 0 0",
        f"vclk clock 0 pulse(0 {{vddd}} 0.5n 50p 50p {PERIOD_NS / 2 - 0.05}n {PERIOD_NS}n)",
        "rclk clock clk 50",
        "",
        "* latches cleared to code 0 until 1 ns",
        "vclear clear_source 0 pwl(0 0 1n 0 1.05n {vddd})",
        "rclear clear_source clear 50",
        "",
        "* data, changing just after each rising edge",
    ]
    for k in range(ELEMENTS):
        points = []
        level = 0
        for index, code in enumerate(STEP_CODES):
            new = 1 if element_on(code, k) else 0
            if new != level:
                start = index * PERIOD_NS + 0.5
                points.append(f"{start}n {{{level} * vddd}} {start + 0.05:.2f}n {{{new} * vddd}}")
                level = new
        wave = " ".join(["0 0"] + points)
        lines.append(f"vd{k} d{k}_source 0 pwl({wave})")
        lines.append(f"rd{k} d{k}_source d{k} 50")
    lines.append("")
    lines.append("* latches and drivers, after the blocks so that their draws come last")
    for k in range(ELEMENTS):
        lines.append(f"xdrv{k} vddd 0 vlow clk_l d{k} vddd clear gp{k} gn{k} driver")
    stop = falling_edge_ns(len(STEP_CODES) - 1) + PERIOD_NS + 0.1
    lines += [
        "",
        "* top-level wires, estimated from the floorplan",
        "xwires 0 clk_l vlow " + " ".join(f"gp{k} gn{k}" for k in range(ELEMENTS)) + " wires rails={driver_rails}",
        "",
        ".save i(vsensep) i(vsensen) " + " ".join(f"v(gp{k}) v(gn{k})" for k in range(ELEMENTS)),
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop}n 0 20p",
        "wrdata step.txt i(vsensep) i(vsensen)",
        "wrdata gates.txt " + " ".join(f"v(gp{k}) v(gn{k})" for k in range(ELEMENTS)),
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
