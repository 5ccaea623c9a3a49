# ------------------------------------------------------------------------------
# core.py    Whole-core deck text for command benches
# ------------------------------------------------------------------------------

from windoubler import devices, spicerun

STEP = 6.25e-12
REFERENCE_PERIOD = 4e-9
KICK = 0.025

# ---------------------------------------------------------------- ports
# The order is that of the core subcircuit in spice/core.sp.

PORTS = ["ref", "out_p", "out_n",
         "b0", "b1", "b2", "b3", "b4", "b0n", "b1n", "b2n", "b3n", "b4n",
         "t0", "t1", "t2", "t3", "t4",
         "oi0", "oi1", "oi2", "oi3", "oi4", "oi5", "oi6", "oi7",
         "oq0", "oq1", "oq2", "oq3", "oq4", "oq5", "oq6", "oq7",
         "hold_i", "hold_i_b", "hold_q", "hold_q_b", "mode", "mode_b", "preset", "pfd_rst",
         "p0", "p1",
         "fc_en", "fc_clr", "fc_q0", "fc_q1", "fc_q2", "fc_q3", "fc_q4",
         "dc_swap", "dc_clk", "dc_dec", "dirty_ref", "dirty_fb",
         "vcc", "vdd", "vss"]


def instance():
    nets = ["0" if port == "vss" else port for port in PORTS]
    lines, line = [], "xcore"
    for net in nets:
        if len(line) + len(net) > 86:
            lines.append(line)
            line = "+"
        line += " " + net
    lines.append(line + " core")
    return "\n".join(lines)


# ---------------------------------------------------------------- run set-up

def environment():
    """Run folder, includes with the kit cells that the levels above use, environment."""
    run_dir, includes, env = spicerun.environment()
    extra = spicerun.kit_cells(run_dir, includes[1],
                               [spicerun.ROOT / "spice" / "fbdiv.sp", reference(0.0)])
    if extra:
        includes.append(extra)
    return run_dir, includes, env


def subcircuits(includes):
    """Every subcircuit of the netlists and of the levels above."""
    texts = [path.read_text() for path in includes[1:]]
    texts += [(spicerun.ROOT / "spice" / name).read_text() for name in ("core.sp", "fbdiv.sp")]
    return devices.subcircuits(texts)


# ---------------------------------------------------------------- deck pieces

def header(title, includes, band, mode):
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [".include spice/core.sp", ".include benches/controls.inc",
              f".param band = {band}", f".param mode = {mode}"]
    return "\n".join(lines)


def supplies():
    return "\n".join(["vcc   vcc    0 {vcc}", "vdd   vdd    0 {vdd}"])


def kick(path="xcore.xosc.", feedback="xcore.fb"):
    """The tank held 50 mV apart in the operating point, so the oscillator starts at once.

    Started from the balanced operating point it would wait for numerical
    noise, some 15 ns at tt. The divider's latches are set as well.
    """
    return (f".ic v({path}lp)={{vcc + {KICK}}} v({path}ln)={{vcc - {KICK}}}\n"
            + divider_start(f"{path}xfbdiv.", feedback))


def reference(first_edge):
    """The reference from a kit inverter, its first rising edge at first_edge."""
    return "\n".join([
        f"vrefin refin 0 pulse({{vdd}} 0 {first_edge - 20e-12:.6e} 40p 40p "
        f"{REFERENCE_PERIOD / 2 - 40e-12:.4e} {REFERENCE_PERIOD:.4e})",
        "xrefdrv ref refin vdd 0 sg13g2_inv_2"])


def release(name, node, high_until):
    """A control held high until high_until, then low."""
    return f"v{name} {node} 0 pwl(0 {{vdd}} {high_until:.6e} {{vdd}} {high_until + 50e-12:.6e} 0)"


def loads():
    return "\n".join(["* ADC clock-input load",
                      "cload_p out_p 0 200f",
                      "cload_n out_n 0 200f"])


def divider_start(path="xcore.xosc.xfbdiv.", feedback="xcore.fb"):
    """Latch states that let the operating point converge at every corner."""
    high, low = "{vcc - 0.05}", "{vcc - 0.45}"
    lines = [".options rshunt=1e9"]
    for stage, (positive, negative) in (("xhalf", ("half_p", "half_n")),
                                        ("xquarter", ("quarter_p", "quarter_n"))):
        lines.append(f".ic v({path}{positive})={high} v({path}{negative})={low} "
                     f"v({path}{stage}.mastp)={high} v({path}{stage}.mastn)={low}")
    lines.append(f".ic v({path}clock)=0 v({path}clock1)=0 v({path}modulus1)=0 v({feedback})=0")
    return "\n".join(lines)


FILTER_NODES = ["vtune", "cpout", "xphase.xlpf.zero"]


def filter_start(vtune, path="xcore."):
    """Every filter node at vtune, so that the run starts settled."""
    return ".ic " + " ".join(f"v({path}{node})={vtune:.5f}" for node in FILTER_NODES)


def control(save, runs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12",
             "save " + " ".join(save)]
    lines += runs
    lines += ["rusage trantime tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)
