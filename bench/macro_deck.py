"""Pieces that the generated whole-macro benches share."""

ROWS = COLUMNS = 16


def includes():
    for level in ("column", "decoder", "delay_line", "sram16x16"):
        print(f".include $ROOT/spice/{level}.spice")


def level(value):
    return "{vdd}" if value else "0"


def checkerboard(core="xmacro.xcore"):
    print("* checkerboard in the cells and 0 in the output latches, as in the leakage bench")
    for column in range(COLUMNS):
        node = f"{core}.xcol{column}"
        cells = " ".join(f"v({node}.q{row})={level((row + column) % 2 == 0)} "
                         f"v({node}.qb{row})={level((row + column) % 2)}"
                         for row in range(ROWS))
        print(f".ic {cells}")
        print(f".ic v({node}.xsense_hold_q)=0 v({node}.xsense_hold_qn)={{vdd}}")
