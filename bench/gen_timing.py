#!/usr/bin/env python3
"""Types out the timing benches of make characterize-timing: python3 bench/gen_timing.py BENCH > bench/BENCH.sp"""

import argparse
from dataclasses import dataclass, field

# times in ns
PERIOD = 10.0
EDGE = 0.05
RISE = 1.5

# inputs that must hold their access value before a hold search's edge take it here
SETTLED = 0.3

# bisection of the input's edge against the clock edge, both at their sources: 640 ps either
# way, seven halvings down to a 10 ps step
BRACKET = 0.64
HALVINGS = 7

# the cells and Q are read just before CLK falls, and a write's read back as the next high phase ends
PROBE = RISE + 4.9
WRITE_STOP = RISE + PERIOD + 5.0

# SAE of a read at another code is at least one code step away, 141 ps at ff, so half of it with a margin
SAE_TOLERANCE = 50e-12

DEFAULT_CODE = 5
WORD = 0x5555
ROW = 10
OTHER_ROW = 5
READ_ROW = 3

A_PINS = [f"a{bit}" for bit in range(4)]
D_PINS = [f"d{bit}" for bit in range(16)]
CODE_PINS = [f"code{bit}" for bit in range(3)]
PINS = ["en", "we"] + A_PINS + D_PINS + CODE_PINS

LATE_EN_LEADS = [3.0, 2.0, 1.5, 1.0]
LATE_EN_CODES = [5, 7]
LATE_EN_RISE = 4.0


def array_state(row):
    """Every row holds WORD but the read row, which holds its complement."""
    return WORD ^ 0xFFFF if row == READ_ROW else WORD


def bits(pins, value):
    return {pin: value >> bit & 1 for bit, pin in enumerate(pins)}


@dataclass
class Search:
    key: str
    words: str
    kind: str
    moving: list
    waves: dict
    written: dict = field(default_factory=dict)
    readback: int = None
    read: int = None
    sae: bool = False


def wave(initial, *changes):
    return (initial, list(changes))


def bus(pins, initial, *changes):
    """One wave a bit: changes are (time, value) with the whole bus's value."""
    return {pin: wave(initial >> bit & 1, *[(time, value >> bit & 1) for time, value in changes])
            for bit, pin in enumerate(pins)}


def steady(levels):
    return {pin: wave(level) for pin, level in levels.items()}


def access(en=1, we=0, row=ROW, data=WORD, code=DEFAULT_CODE, we_fall=None):
    """Inputs of an access held from time 0; WE falls at we_fall for the read back."""
    waves = steady(bits(A_PINS, row) | bits(D_PINS, data) | bits(CODE_PINS, code))
    waves["en"] = wave(en)
    waves["we"] = wave(we, (we_fall, 0)) if we and we_fall is not None else wave(we)
    return waves


def moving(kind, pins, old, new):
    """The moving bus: from old to new at the edge for a setup; new from early on and old from the edge for a hold."""
    if kind == "setup":
        return bus(pins, old, ("edge", new))
    return bus(pins, old, (SETTLED, new), ("edge", old))


def searches(bench):
    falling = RISE + PERIOD / 2
    written = {ROW: WORD ^ 0xFFFF}
    found = []
    if bench == "setup_hold_a":
        for kind in ("setup", "hold"):
            waves = access(we=1, data=WORD ^ 0xFFFF, we_fall=falling) | moving(kind, A_PINS, OTHER_ROW, ROW)
            if kind == "hold":
                for pin in A_PINS:
                    waves[pin][1].append((falling, ROW >> A_PINS.index(pin) & 1))
            found.append(Search(f"a_{kind}", f"A[3:0] {kind}, write of row {ROW} with row {OTHER_ROW} as the other address",
                                kind, A_PINS, waves, written, readback=ROW))
    elif bench == "setup_hold_d":
        for kind in ("setup", "hold"):
            waves = access(we=1, we_fall=falling) | moving(kind, D_PINS, WORD, WORD ^ 0xFFFF)
            found.append(Search(f"d_{kind}", f"D[15:0] {kind}, write of {WORD ^ 0xFFFF:04x} over {WORD:04x} in row {ROW}",
                                kind, D_PINS, waves, written, readback=ROW))
    elif bench == "setup_hold_we":
        write = access(data=WORD ^ 0xFFFF)
        read = access(row=READ_ROW, data=WORD)
        found += [
            Search("we_write_setup", f"WE setup into a write of row {ROW}, the data latches holding the old word",
                   "setup", ["we"], write | {"we": wave(0, ("edge", 1), (falling, 0))}, written, readback=ROW),
            Search("we_write_hold", f"WE hold after a write of row {ROW}",
                   "hold", ["we"], write | {"we": wave(0, (SETTLED, 1), ("edge", 0))}, written, readback=ROW),
            Search("we_read_setup", f"WE setup into a read of row {READ_ROW} after a write",
                   "setup", ["we"], read | {"we": wave(0, (SETTLED, 1), ("edge", 0))}, read=READ_ROW),
            Search("we_read_hold", f"WE hold after a read of row {READ_ROW}, WE rising for a write",
                   "hold", ["we"], read | {"we": wave(0, ("edge", 1))}, read=READ_ROW),
        ]
    elif bench == "setup_hold_en":
        write = access(we=1, data=WORD ^ 0xFFFF, we_fall=falling)
        idle = access(we=1, row=READ_ROW, data=WORD, we_fall=falling)
        found += [
            Search("en_write_setup", f"EN setup into a write of row {ROW}",
                   "setup", ["en"], write | {"en": wave(0, ("edge", 1))}, written, readback=ROW),
            Search("en_write_hold", f"EN hold after a write of row {ROW}",
                   "hold", ["en"], write | {"en": wave(0, (SETTLED, 1), ("edge", 0), (falling, 1))}, written, readback=ROW),
            Search("en_idle_setup", f"EN setup into an idle cycle, WE high and row {READ_ROW} addressed",
                   "setup", ["en"], idle | {"en": wave(0, (SETTLED, 1), ("edge", 0), (falling, 1))}, readback=READ_ROW),
            Search("en_idle_hold", f"EN hold after an idle cycle, WE high and row {READ_ROW} addressed",
                   "hold", ["en"], idle | {"en": wave(0, ("edge", 1))}, readback=READ_ROW),
        ]
    elif bench == "setup_hold_code":
        for kind in ("setup", "hold"):
            waves = access(row=READ_ROW) | moving(kind, CODE_PINS, 2, DEFAULT_CODE)
            found.append(Search(f"code_{kind}", f"CODE[2:0] {kind}, read of row {READ_ROW} at code {DEFAULT_CODE} after code 2",
                                kind, CODE_PINS, waves, read=READ_ROW, sae=True))
    else:
        raise SystemExit(f"unknown bench {bench}")
    return found


def ns(value):
    return f"{value:.4f}e-9"


def pwl_vector(initial, changes):
    level = initial
    points = [("0", level)]
    for time, value in changes:
        if value == level:
            continue
        start, end = ("$&edge", "$&edge_end") if time == "edge" else (ns(time), ns(time + EDGE))
        points += [(start, level), (end, value)]
        level = value
    return "[ " + " ".join(f"{time} {'$&vfull' if value else '0'}" for time, value in points) + " ]"


def netlist_pwl(initial):
    return f"pwl(0 {'{vdd}' if initial else '0'})"


def cell_ic(column, row, value):
    return (f"v(xmacro.xcore.xcol{column}.q{row})={'{vdd}' if value else '0'} "
            f"v(xmacro.xcore.xcol{column}.qb{row})={'0' if value else '{vdd}'}")


def print_netlist(title, initial, latched_data, rise=RISE):
    print(f"* {title}")
    print("* generated by bench/gen_timing.py, do not edit")
    for name in ("column", "decoder", "delay_line", "sram16x16"):
        print(f".include $ROOT/spice/{name}.spice")
    print(".csparam vh={vdd/2}")
    print(".csparam vfull={vdd}")
    print()
    print("vdd vdd 0 {vdd}")
    print("vdrv vdrv 0 {vdd}")
    print()
    print("* clock, low first; the edge under test at the first rise")
    print(f"vclk clk_src 0 pwl(0 0 {rise:g}n 0 {rise + EDGE:g}n {{vdd}} {rise + PERIOD / 2:g}n {{vdd}} "
          f"{rise + PERIOD / 2 + EDGE:g}n 0 {rise + PERIOD:g}n 0 {rise + PERIOD + EDGE:g}n {{vdd}} "
          f"{rise + 1.5 * PERIOD:g}n {{vdd}} {rise + 1.5 * PERIOD + EDGE:g}n 0)")
    print("xclkdrv clk clk_src vdrv 0 sg13g2_buf_4")
    print()
    print("* inputs through kit buffers; each trial sets their waves with alter")
    for pin in PINS:
        print(f"v{pin} {pin}_src 0 {netlist_pwl(initial[pin])}")
        print(f"x{pin}drv {pin} {pin}_src vdrv 0 sg13g2_buf_2")
    print()
    pins = "clk en we " + " ".join(A_PINS + D_PINS + CODE_PINS) + " " + " ".join(f"q{bit}" for bit in range(16))
    print(f"xmacro {pins} vdd 0 sram16x16")
    print()
    print("* Q loads as in the read bench")
    for bit in range(16):
        print(f"cq{bit} q{bit} 0 10f")
    print()
    print(f"* stated state: every row holds {WORD:04x} but row {READ_ROW}, which holds {WORD ^ 0xFFFF:04x}; Q holds {WORD:04x}")
    for column in range(16):
        pairs = " ".join(cell_ic(column, row, array_state(row) >> column & 1) for row in range(16))
        print(f".ic {pairs}")
        high = WORD >> column & 1
        print(f".ic v(xmacro.xcore.xcol{column}.xsense_hold_q)={'{vdd}' if high else '0'} "
              f"v(xmacro.xcore.xcol{column}.xsense_hold_qn)={'0' if high else '{vdd}'}")
    if latched_data is not None:
        # WE is low at the start, so the data latches are closed and hold a word of their own
        print(f"* data latches, closed while WE is low, hold {latched_data:04x}")
        for bit in range(16):
            value = latched_data >> bit & 1
            print(f".ic v(xmacro.xcore.xld{bit}.m)={'{vdd}' if value else '0'} "
                  f"v(xmacro.xcore.xld{bit}.m_b)={'0' if value else '{vdd}'}")
    print()
    print(".save v(clk) v(xmacro.xcore.sae) " + " ".join(f"v({pin})" for pin in PINS))
    print(".save " + " ".join(f"v(q{bit})" for bit in range(16)))
    for column in range(16):
        print(".save " + " ".join(f"v(xmacro.xcore.xcol{column}.q{row})" for row in range(16)))
    # the read bench's settings (doc/speed_settings.rst)
    print(".option noopiter reltol=1e-4")


def print_q_check(count, indent="  "):
    print(f"{indent}let last = length(time) - 1")
    print(f"{indent}let {count} = 0")
    print(f"{indent}foreach bit {' '.join(map(str, range(16)))}")
    print(f"{indent}  let {count} = {count} + ((v(q$bit)[last] gt vh) ne q_expected[$bit])")
    print(f"{indent}end")


def print_probe(array, indent):
    # every cell at the last point of the run so far, just before CLK falls; ngspice reads a dot
    # after $name as part of the name and cuts control lines near 512 characters, so the cells
    # go a row at a time by their whole names
    print(f"{indent}let last = length(time) - 1")
    print(f"{indent}let cells_wrong = 0")
    for row in range(16):
        print(f"{indent}compose row_expected values {' '.join(str(array[row] >> column & 1) for column in range(16))}")
        print(f"{indent}let column = 0")
        print(f"{indent}foreach cell {' '.join(f'xcol{column}.q{row}' for column in range(16))}")
        print(f"{indent}  let cells_wrong = cells_wrong + ((v(xmacro.xcore.$cell)[last] gt vh) ne row_expected[column])")
        print(f"{indent}  let column = column + 1")
        print(f"{indent}end")


def compose(name, values):
    print(f"compose {name} values {' '.join(map(str, values))}")


def print_search(search):
    array = {row: search.written.get(row, array_state(row)) for row in range(16)}
    write = search.readback is not None
    q_word = array[search.readback] if write else array_state(search.read)
    trials = HALVINGS + 2
    fields = "margin_ps $&margin_ps skew_ps $&skew_ps cells_wrong $&cells_wrong q_wrong $&q_wrong sae_ps $&sae_ps passed $&passed"
    print()
    print(f"* {search.words}")
    print(f"let fail_margin = {-BRACKET:g}e-9")
    print(f"let pass_margin = {BRACKET:g}e-9")
    print("let fail_skew = 0")
    print("let pass_skew = 0")
    print("let bracketed = 1")
    print("let readback = 0")
    print("let sae_ref = 0")
    print("let trial = 0")
    compose("q_expected", [q_word >> bit & 1 for bit in range(16)])
    if write:
        # the trials of a write judge it by every cell; the passing margin found is then run
        # once more and read back in the next cycle
        print(f"while trial < {trials + 1}")
    else:
        print(f"while trial < {trials}")
    print("  let margin = (pass_margin + fail_margin) / 2")
    print("  if trial eq 0")
    print("    let margin = pass_margin")
    print("  end")
    print("  if trial eq 1")
    print("    let margin = fail_margin")
    print("  end")
    if write:
        print(f"  if trial eq {trials}")
        print("    let margin = pass_margin")
        print("  end")
    sign = "-" if search.kind == "setup" else "+"
    print(f"  let edge = {ns(RISE)} {sign} margin")
    print(f"  let edge_end = edge + {ns(EDGE)}")
    for pin in PINS:
        print(f"  alter @v{pin}[pwl] = {pwl_vector(*search.waves[pin])}")
    if write:
        print(f"  stop when time > {ns(PROBE)}")
        print(f"  tran 20p {WRITE_STOP:g}n 0 1n")
    else:
        print(f"  tran 20p {PROBE:g}n 0 1n")
    print("  meas tran tclk when v(clk)=vh rise=1")
    print("  let window_start = edge - 0.3e-9")
    print("  let window_end = edge + 0.6e-9")
    print("  let bound = -1")
    print(f"  foreach pin {' '.join(search.moving)}")
    print("    meas tran tpin when v($pin)=vh cross=1 from=$&window_start to=$&window_end")
    print(f"    if (bound lt 0) | (tpin {'gt' if search.kind == 'setup' else 'lt'} bound)")
    print("      let bound = tpin")
    print("    end")
    print("  end")
    print("  let skew = tclk - bound" if search.kind == "setup" else "  let skew = bound - tclk")
    print_probe(array, "  ")
    print("  let q_wrong = -1")
    print("  let sae_off = 0")
    print("  let sae = 0")
    if not write:
        print_q_check("q_wrong", "  ")
    if search.sae:
        print("  let tsae = 0")
        print(f"  meas tran tsae when v(xmacro.xcore.sae)=vh rise=1 from={ns(RISE)} to={ns(PROBE)}")
        print("  let sae = tsae - tclk")
        print("  if trial eq 0")
        print("    let sae_ref = sae")
        print("  end")
        print(f"  let sae_off = abs(sae - sae_ref) gt {SAE_TOLERANCE:g}")
    print("  let passed = (cells_wrong eq 0) & (sae_off eq 0)")
    if write:
        print(f"  if trial eq {trials}")
        print("    if passed")
        print("      delete all")
        print("      resume")
        print_q_check("q_wrong", "      ")
        print("      let passed = q_wrong eq 0")
        print("    end")
        print("  end")
    else:
        print("  let passed = passed & (q_wrong eq 0)")
    print("  let margin_ps = margin * 1e12")
    print("  let skew_ps = skew * 1e12")
    print("  let sae_ps = sae * 1e12")
    if write:
        print(f"  if trial eq {trials}")
        print(f'    echo "readback {search.key}: {fields}"')
        print("    let readback = passed")
        print("  else")
        print(f'    echo "trial {search.key} $&trial: {fields}"')
        print("  end")
    else:
        print(f'  echo "trial {search.key} $&trial: {fields}"')
    print(f"  if trial lt {trials}")
    print("    if passed")
    print("      let pass_margin = margin")
    print("      let pass_skew = skew")
    print("    else")
    print("      let fail_margin = margin")
    print("      let fail_skew = skew")
    print("    end")
    print("  end")
    print("  if ((trial eq 0) & (passed eq 0)) | ((trial eq 1) & (passed eq 1))")
    print("    let bracketed = 0")
    print("  end")
    if write:
        print("  delete all")
    print("  destroy all")
    print("  let trial = trial + 1")
    print("  if bracketed eq 0")
    print("    break")
    print("  end")
    print("end")
    print("let pass_ps = pass_skew * 1e12")
    print("let fail_ps = fail_skew * 1e12")
    print("let step_ps = (pass_margin - fail_margin) * 1e12")
    print(f'echo "{search.key}_bracketed = $&bracketed"')
    if write:
        print(f'echo "{search.key}_readback = $&readback"')
    print(f'echo "{search.key}_ps = $&pass_ps"')
    print(f'echo "{search.key}_fail_ps = $&fail_ps"')
    print(f'echo "{search.key}_step_ps = $&step_ps"')


def setup_hold(bench):
    found = searches(bench)
    initial = {pin: found[0].waves[pin][0] for pin in PINS}
    starts = {search.waves["we"][0] for search in found}
    if len(starts) > 1:
        raise SystemExit(f"{bench}: WE starts high in some searches and low in others, so the data latches have no one state")
    latched = WORD if starts == {0} else None
    words = {"setup_hold_a": "A[3:0]", "setup_hold_d": "D[15:0]", "setup_hold_we": "WE",
             "setup_hold_en": "EN", "setup_hold_code": "CODE[2:0]"}[bench]
    print_netlist(f"alder-margin setup and hold of {words} to the rising edge of CLK, by bisection of the edge", initial, latched)
    print()
    print(".control")
    for search in found:
        print_search(search)
    print(".endc")
    print(".end")


def late_en():
    initial = steady(bits(A_PINS, READ_ROW) | bits(D_PINS, WORD) | bits(CODE_PINS, DEFAULT_CODE))
    initial |= {"en": wave(0), "we": wave(0)}
    levels = {pin: initial[pin][0] for pin in PINS}
    rise = LATE_EN_RISE
    end = rise + PERIOD - 0.1
    print_netlist(f"alder-margin first read after EN with EN late, row {READ_ROW}, every bit of Q toggling",
                  levels, WORD, rise)
    print()
    print(".control")
    compose("q_expected", [array_state(READ_ROW) >> bit & 1 for bit in range(16)])
    for lead in LATE_EN_LEADS:
        for code in LATE_EN_CODES:
            name = f"lead{lead:g}".replace(".", "p") + f"_code{code}"
            print()
            print(f"* EN {lead:g} ns ahead of the edge, code {code}")
            print(f"alter @ven[pwl] = {pwl_vector(0, [(rise - lead, 1)])}")
            for bit, pin in enumerate(CODE_PINS):
                print(f"alter @v{pin}[pwl] = {pwl_vector(code >> bit & 1, [])}")
            print(f"tran 20p {end:g}n 0 1n")
            print("meas tran tclk when v(clk)=vh rise=1")
            print("meas tran tfall when v(clk)=vh fall=1")
            print("meas tran ten when v(en)=vh rise=1")
            print("let tsae = 0")
            print(f"meas tran tsae when v(xmacro.xcore.sae)=vh rise=1 from={ns(rise)} to={ns(end)}")
            # every bit of Q toggles, so a bit that never crosses is an error
            print("let worst = 0")
            print("let missing = 0")
            print(f"foreach bit {' '.join(map(str, range(16)))}")
            print("  let tq = 0")
            print(f"  meas tran tq when v(q$bit)=vh cross=1 from={ns(rise)} to={ns(end)}")
            print("  if tq eq 0")
            print("    let missing = missing + 1")
            print("  end")
            print("  if tq - tclk gt worst")
            print("    let worst = tq - tclk")
            print("  end")
            print("end")
            print_q_check("errors", "")
            print("let errors = errors + missing")
            print("let lead_ns = (tclk - ten) * 1e9")
            print("let access_ns = worst * 1e9")
            print("let sae_ns = (tsae - tclk) * 1e9")
            print("let before_fall_ns = (tfall - tsae) * 1e9")
            print("let sae_fired = tsae gt 0")
            print(f'echo "{name}_lead_ns = $&lead_ns"')
            print(f'echo "{name}_access_ns = $&access_ns"')
            print(f'echo "{name}_sae_ns = $&sae_ns"')
            print(f'echo "{name}_sae_before_fall_ns = $&before_fall_ns"')
            print(f'echo "{name}_sae_fired = $&sae_fired"')
            print(f'echo "{name}_errors = $&errors"')
            print("destroy all")
    print(".endc")
    print(".end")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["setup_hold_a", "setup_hold_d", "setup_hold_we", "setup_hold_en",
                                          "setup_hold_code", "late_en"])
    bench = parser.parse_args().bench
    if bench == "late_en":
        late_en()
    else:
        setup_hold(bench)


if __name__ == "__main__":
    main()
