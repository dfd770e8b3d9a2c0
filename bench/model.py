#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MODEL = ROOT / "model/sram16x16_model.sv"
READ_BENCH = ROOT / "bench/model_read_tb.sv"

PERIOD = 10.0
EDGE = 0.05
DEFAULT_CODE = 5

# wordline levels (fractions of vdd) of the model's wordline and read-current tables, as in the model
LEVELS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99]

# bitline levels (fractions of vdd) at which the discharging bitline's current is taken
BITLINE_LEVELS = [0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1]

# differentials (mV) put on the sense amplifier beyond its offset to time its regeneration
RESOLVE_MV = [100, 30, 10, 3]

# codes whose differential at SAE gives the slope of the bitline law
SLOPE_CODES = (2, 4)

# the first access of every transient is launched with EN, 4 ns ahead of its edge, because the
# delay-line bias starts on EN and needs 3 ns at ss
EN_RISE = 1.0

# Timing slice: row 0 (holding 1) and row 1 (holding 0) are read in turn, so Q toggles at every read.
# Its first two reads give SAE to Q for a rising and a falling Q; code 0 comes last so the run ends early.
SLICE_CODES = [5, 6, 7, 4, 3, 2, 1, 0]

# Macro read: a write of WORD to row 15, then a read of it. The row and the output latches start at
# the complement, so the write turns every cell of the row and every bit of Q rises or falls.
WORD = 0xA55A
WRITE_ROW = 15
MACRO_CYCLES = [(1, WRITE_ROW, WORD), (0, WRITE_ROW, 0)]

# a transient operating point can leave a latch metastable, so it counts as a failed run
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|transient op started|timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such vector|unable to open|unknown subckt|could not find|failed!?\s*$",
                        re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|from|at|targ|trig|with)", re.M)


# the column's control inputs through kit buffers: write driver off, sense enable low
COLUMN_CONTROLS = """xpre pre_n pre_src vdrv 0 sg13g2_buf_2
vwen wen_src 0 0
xwen wen wen_src vdrv 0 sg13g2_buf_2
vd d_src 0 0
xd d d_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 0
xsae sae sae_src vdrv 0 sg13g2_buf_4"""


class BenchError(Exception):
    pass


def power_up(row, column):
    """The state that the macro deck states by .ic: a checkerboard, and the complement of WORD in row 15."""
    if row == WRITE_ROW:
        return (~WORD >> column) & 1
    return (row + column) % 2


def power_up_word(row):
    return sum(power_up(row, column) << column for column in range(16))


def pwl(levels, first_launch):
    """Edges at the falling edge that opens each cycle, the first cycle's at first_launch."""
    points = ["0 0"]
    level = 0
    for cycle, value in enumerate(levels):
        if value != level:
            time = first_launch if cycle == 0 else cycle * PERIOD
            points += [f"{time:g}n {'{vdd}' if level else '0'}", f"{time + EDGE:g}n {'{vdd}' if value else '0'}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def cell_states(instance, value_of, rows=range(16)):
    pairs = [f"v({instance}.q{row})={'{vdd}' if value_of(row) else '0'} v({instance}.qb{row})={'0' if value_of(row) else '{vdd}'}"
             for row in rows]
    return ".ic " + " ".join(pairs)


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
        self.cells = self.netlist.read_text()
        self.cpu = {}
        # the extracted column is flat, so its sense amplifier's nets are xsense_*
        self.flat = "xsense_hold_q" in self.cells
        self.wire = self.column_wire()

    def sense_node(self, name):
        return f"xsense_{name}" if self.flat else f"xsense.{name}"

    def column_wire(self):
        """Capacitance of the extracted column on each of its nets (F); none on the schematic."""
        body = re.search(r"(?ims)^\.subckt column\b.*?^\.ends", self.cells)
        if not body:
            raise BenchError(f"{self.netlist} holds no column")
        caps = {}
        for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+([-+\d.e]+)\s*$", body[0]):
            for net in {first.lower(), second.lower()}:
                caps[net] = caps.get(net, 0.0) + float(value)
        return caps

    def access_gates(self, columns):
        """The bitcell's devices gated by its wordline, as (width um, length um, fingers), each widened to
        the given number of columns."""
        body = re.search(r"(?ims)^\.subckt\s+bitcell\s+(.*?)$(.*?)^\.ends", self.cells)
        if not body:
            raise BenchError(f"{self.netlist} holds no bitcell")
        ports = body[1].split()
        if len(ports) < 3:
            raise BenchError(f"the bitcell in {self.netlist} has no wordline port")
        wordline = ports[2].lower()
        text = re.sub(r"\n\+", " ", body[2])
        gates = []
        for line in text.splitlines():
            fields = line.split()
            if len(fields) < 6 or not fields[0].lower().startswith("x") or "sg13_lv_nmos" not in (f.lower() for f in fields):
                continue
            if fields[2].lower() != wordline:
                continue
            values = {key.lower(): float(number) for key, number in re.findall(r"(?i)\b(ng|m)=([\d.]+)\b", line)}
            for key, number, unit in re.findall(r"(?i)\b([wl])=([\d.]+(?:e[-+]?\d+)?)([un]?)", line):
                values[key.lower()] = float(number) * {"u": 1, "n": 1e-3, "": 1e6}[unit.lower()]
            fingers = int(round(values.get("ng", 1))) * int(round(values.get("m", 1)))
            gates.append((columns * values["w"] * values.get("m", 1), values["l"], columns * fingers))
        if not gates:
            raise BenchError(f"no device of the bitcell in {self.netlist} is gated by {wordline}")
        return gates

    def deck(self, title, body, includes=()):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}", f".include {STDCELLS}"]
        lines += [f".include {ROOT / 'spice' / name}" for name in includes]
        return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"

    def ngspice(self, name, text, wanted):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        output = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BenchError(f"ngspice stopped with exit code {done.returncode} on {name}.sp; see {log}")
        if bad := ERROR_LINE.search(output):
            raise BenchError(f"ngspice on {name}.sp: '{bad.group(0).strip()}'; see {log}")
        values = {key.lower(): float(value) for key, value in FIGURE.findall(output)}
        missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
        if missing:
            raise BenchError(f"{name}.sp gave no {', '.join(missing)}; see {log}")
        return values

    def column_currents(self):
        """Read current of one cell holding 0 and then 1 with the bitlines held at vdd, at each wordline level, and
        the charge that a 50 mV step takes from each bitline with every wordline low. A lone bitcell beside the
        column gives the current against the level of the bitline that it discharges."""
        plateau = 0.3
        wordline = ["0 0", "6n 0"]
        for index, level in enumerate(LEVELS + [1.0]):
            time = 6 + index * plateau
            wordline += [f"{time + 0.02:g}n {{{level:g}*vdd}}", f"{time + plateau:g}n {{{level:g}*vdd}}"]
        full = 6 + len(LEVELS) * plateau
        stop = full + 0.7

        # only the bitline on the side that reads is stepped down, so the cell is never written
        def bitline(side):
            points = ["0 {vdd}", "1n {vdd}"]
            for index, level in enumerate(BITLINE_LEVELS):
                time = 1 + index * plateau
                drop = f"{{vdd - {side}*{1 - level:g}*vdd}}"
                points += [f"{time + 0.02:g}n {drop}", f"{time + plateau:g}n {drop}"]
            return "pwl(" + " ".join(points) + ")"

        measures = {0: [], 1: []}
        for held, suffix in ((0, ""), (1, "b")):
            stairs = [(f"wl{index}", f"vbl{suffix}", 6 + (index + 1) * plateau) for index in range(len(LEVELS))]
            stairs += [(f"bl{index}", f"valone{suffix}", 1 + (index + 1) * plateau) for index in range(len(BITLINE_LEVELS))]
            stairs += [("alone", f"valone{suffix}", 1)]
            for name, source, time in stairs:
                measures[held] += [f"meas tran at_{name}_{held} avg i({source}) from={time - 0.1:g}n to={time:g}n",
                                   f"let at_{name}_{held}_ua = -at_{name}_{held} * 1e6",
                                   f'echo "read{held}_{name}_ua = $&at_{name}_{held}_ua"']

        body = f"""
.param held=0
.csparam step=0.05
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* bitlines held at vdd, each stepped down by 50 mV in turn
vbl bl 0 pwl(0 {{vdd}} 0.5n {{vdd}} 1.5n {{vdd-0.05}} 2n {{vdd-0.05}} 2.5n {{vdd}})
vblb blb 0 pwl(0 {{vdd}} 3n {{vdd}} 4n {{vdd-0.05}} 4.5n {{vdd-0.05}} 5n {{vdd}})

* precharge and write driver off, sense enable low as before a read
vpre pre_src 0 {{vdd}}
{COLUMN_CONTROLS}

* row 0 selected in a stair from 6 ns, full from {full:g} ns
vwl wl0 0 pwl({" ".join(wordline)})
xcol bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen d sae q vdd 0 0 column
cq q 0 10f

* The lone cell reads from the start, its reading bitline stepped towards the rail from 1 ns. In the
* column the sense amplifier's drain node lags the bitline below about 0.7 vdd and would feed it.
valone abl 0 {bitline("(1-held)")}
valoneb ablb 0 {bitline("held")}
valonewl awl 0 {{vdd}}
xalone abl ablb awl aq aqb vdd 0 0 bitcell

.ic v(xcol.q0)={{held*vdd}} v(xcol.qb0)={{vdd-held*vdd}} v(aq)={{held*vdd}} v(aqb)={{vdd-held*vdd}}
{cell_states('xcol', lambda row: row % 2, range(1, 16))}
.ic v(xcol.{self.sense_node('hold_q')})=0 v(xcol.{self.sense_node('hold_qn')})={{vdd}}
.option reltol=1e-4
.save i(vbl) i(vblb) i(valone) i(valoneb) v(xcol.q0) v(xcol.qb0) v(aq) v(aqb)

.control
tran 10p {stop:g}n 0 50p
meas tran bl_leak avg i(vbl) from=0.3n to=0.5n
meas tran bl_charge integ i(vbl) from=0.5n to=2n
meas tran blb_leak avg i(vblb) from=2.8n to=3n
meas tran blb_charge integ i(vblb) from=3n to=4.5n
meas tran read0 avg i(vbl) from={full + 0.5:g}n to={full + 0.7:g}n
meas tran low0 find v(xcol.q0) at={stop:g}n
meas tran alone0 find v(aq) at={stop:g}n
let c_bl_ff = (bl_charge - bl_leak * 1.5n) / step * 1e15
let c_blb_ff = (blb_charge - blb_leak * 1.5n) / step * 1e15
let i_read0_ua = -read0 * 1e6
echo "c_bl_ff = $&c_bl_ff"
echo "c_blb_ff = $&c_blb_ff"
echo "i_read0_ua = $&i_read0_ua"
echo "held0_low_v = $&low0"
echo "alone0_low_v = $&alone0"
{chr(10).join(measures[0])}
destroy all

alterparam held = 1
reset
tran 10p {stop:g}n 0 50p
meas tran read1 avg i(vblb) from={full + 0.5:g}n to={full + 0.7:g}n
meas tran low1 find v(xcol.qb0) at={stop:g}n
meas tran alone1 find v(aqb) at={stop:g}n
let i_read1_ua = -read1 * 1e6
echo "i_read1_ua = $&i_read1_ua"
echo "held1_low_v = $&low1"
echo "alone1_low_v = $&alone1"
{chr(10).join(measures[1])}
.endc
"""
        wanted = ["c_bl_ff", "c_blb_ff", "i_read0_ua", "i_read1_ua", "held0_low_v", "held1_low_v", "alone0_low_v",
                  "alone1_low_v"]
        wanted += [f"read{held}_{name}_ua" for held in (0, 1) for name in
                   [f"wl{index}" for index in range(len(LEVELS))] + [f"bl{index}" for index in range(len(BITLINE_LEVELS))]
                   + ["alone"]]
        return self.ngspice("column_currents", self.deck("column: read current of one cell, bitline charge", body),
                            wanted)

    def bitline_pair(self, current_ua):
        """Capacitance that the bitline differential sees: the precharge lets go of both bitlines, and a source
        of the nominal read current discharges one while the other floats."""
        body = f"""
.csparam window=1n
.csparam supply={{vdd}}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* precharge released at 1 ns, write driver off, sense enable low
vpre pre_src 0 pwl(0 0 1n 0 1.05n {{vdd}})
{COLUMN_CONTROLS}
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen d sae q vdd 0 0 column
cq q 0 10f

* the read current from 1.5 ns, taken over the nanosecond after 2 ns
iread bl 0 pwl(0 0 1.5n 0 1.52n {current_ua:.6g}u)
{cell_states('xcol', lambda row: row % 2)}
.ic v(xcol.{self.sense_node('hold_q')})=0 v(xcol.{self.sense_node('hold_qn')})={{vdd}}
.option reltol=1e-4
.save v(bl) v(blb)

.control
tran 10p 3.1n 0 20p
meas tran start_bl find v(bl) at=1.5n
meas tran early_bl find v(bl) at=2n
meas tran early_blb find v(blb) at=2n
meas tran late_bl find v(bl) at=3n
meas tran late_blb find v(blb) at=3n
let c_pair_ff = {current_ua:.6g}e-6 * window / ((early_bl - early_blb) - (late_bl - late_blb)) * 1e15
let lift_mv = (start_bl - supply) * 1e3
echo "c_pair_ff = $&c_pair_ff"
echo "precharge_lift_mv = $&lift_mv"
.endc
"""
        return self.ngspice("bitline_pair", self.deck("column: capacitance of the bitline differential", body),
                            ["c_pair_ff", "precharge_lift_mv"])

    def sense_offset(self):
        """Offset of the sense amplifier on a populated bitline, by bisection on the held bitline differential,
        and its SAE to Q at differentials beyond the offset."""
        resolve = []
        for index, extra in enumerate(RESOLVE_MV):
            resolve += [f"let trial_dv = (low + high) / 2 + {extra * 1e-3:g}",
                        "alterparam dv = $&trial_dv", "reset", "tran 10p 3.4n 0 50p",
                        f"meas tran on{index} when v(sae)=vh rise=1",
                        f"meas tran out{index} when v(q)=vh rise=1",
                        f"let resolve{index} = (out{index} - on{index}) * 1e12",
                        f'echo "resolve{index}_ps = $&resolve{index}"', "destroy all"]
        body = f"""
.param dv=0
.csparam vh={{vdd/2}}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* the lower bitline sits dv below vdd, through 2 kohm
vbl bl_src 0 {{vdd - (abs(dv) - dv) / 2}}
vblb blb_src 0 {{vdd - (abs(dv) + dv) / 2}}
rbl bl_src bl 2k
rblb blb_src blb 2k

* precharge and write driver off, sense enable at 1 ns
vpre pre_src 0 {{vdd}}
xpre pre_n pre_src vdrv 0 sg13g2_buf_2
vwen wen_src 0 0
xwen wen wen_src vdrv 0 sg13g2_buf_2
vd d_src 0 0
xd d d_src vdrv 0 sg13g2_buf_2
vsae sae_src 0 pwl(0 0 1n 0 1.05n {{vdd}})
xsae sae sae_src vdrv 0 sg13g2_buf_4

xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen d sae q vdd 0 0 column
cq q 0 10f
{cell_states('xcol', lambda row: row % 2 == 0)}
.ic v(xcol.{self.sense_node('hold_q')})=0 v(xcol.{self.sense_node('hold_qn')})={{vdd}}
.option reltol=1e-4
.save v(q) v(sae)

.control
let low = -0.06
let high = 0.06
let low_seen = 0
let high_seen = 0
let trial = 0
while trial < 8
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 10p 3.4n 0 50p
  meas tran qout find v(q) at=3.3n
  if qout > vh
    let high = middle
    let high_seen = 1
  else
    let low = middle
    let low_seen = 1
  end
  destroy all
  let trial = trial + 1
end

* no figure unless the search saw the latch go both ways
if low_seen * high_seen > 0
  let offset = (low + high) / 2 * 1000
  echo "offset_mv = $&offset"
end

* SAE to Q for a rising Q at a few differentials beyond the offset
{chr(10).join(resolve)}
.endc
"""
        wanted = ["offset_mv"] + [f"resolve{index}_ps" for index in range(len(RESOLVE_MV))]
        return self.ngspice("sense_offset", self.deck("column: sense-amplifier offset, no mismatch", body), wanted)

    def slice_timing(self):
        """CLK to wordline, CLK to SAE at every code and SAE to Q, on one column read through the periphery,
        with the SAE load of sixteen columns."""
        reads = len(SLICE_CODES)
        stop = PERIOD * (reads - 1) + PERIOD / 2 + 3
        inputs = {"en": [1] * reads, "we": [0] * reads, "a0": [read % 2 for read in range(reads)]}
        inputs |= {f"code{bit}": [code >> bit & 1 for code in SLICE_CODES] for bit in range(3)}
        sources = "\n".join(f"v{name} {name}_src 0 {pwl(levels, EN_RISE)}\nx{name}buf {name}_pin {name}_src vdrv 0 sg13g2_buf_2"
                            for name, levels in inputs.items())
        latches = "\n".join(f"xlat{name} {name}_pin lat_open {name} vdd 0 input_latch" for name in inputs)
        others = 15
        loads = "\n".join(f"xsa{index} sbl sblb sae sq{index} vdd 0 sense_amp" for index in range(others))
        wire = {net: others * self.wire.get(net, 0.0) + 1e-18 for net in ("sae", "pre_n", "wen", "wl0", "wl1")}
        gates = "\n".join(f"xwl{row}load{index} 0 wl{row} 0 0 sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers} m=1"
                          for row in (0, 1) for index, (width, length, fingers) in enumerate(self.access_gates(others)))

        measures = []
        for read, code in enumerate(SLICE_CODES):
            edge = PERIOD / 2 + read * PERIOD
            late = min(edge + PERIOD / 2, stop)
            measures += [
                f"meas tran t_clk{read} when v(clk)=vh rise=1 from={edge - 1:g}n to={edge + 1:g}n",
                f"meas tran t_sae{read} when v(sae)=vh rise=1 from={edge:g}n to={late:g}n",
                f"meas tran bl_at{read} find v(bl) when v(sae)=vh rise=1 from={edge:g}n to={late:g}n",
                f"meas tran blb_at{read} find v(blb) when v(sae)=vh rise=1 from={edge:g}n to={late:g}n",
                f"let delay{read}_ps = (t_sae{read} - t_clk{read}) * 1e12",
                f"let differential{read}_mv = (bl_at{read} - blb_at{read}) * 1e3",
                f'echo "read{read}_code{code}_sae_ps = $&delay{read}_ps"',
                f'echo "read{read}_code{code}_dv_mv = $&differential{read}_mv"',
            ]
            # the wordline's rise is taken where it is whole, on the first two reads; at the low codes
            # SAE takes WLEN down before the wordline is up
            if read < 2:
                for index in range(len(LEVELS)):
                    measures += [
                        f"meas tran t_level{read}_{index} when v(wl{read % 2})=level{index} rise=1 from={edge:g}n to={late:g}n",
                        f"let level{read}_{index}_ps = (t_level{read}_{index} - t_clk{read}) * 1e12",
                        f'echo "read{read}_level{index}_ps = $&level{read}_{index}_ps"',
                    ]
                measures += [
                    f"meas tran t_q{read} when v(q)=vh cross=1 from={edge:g}n to={edge + PERIOD:g}n",
                    f"let output{read}_ps = (t_q{read} - t_sae{read}) * 1e12",
                    f'echo "read{read}_out_ps = $&output{read}_ps"',
                ]
        levels = "\n".join(f".csparam level{index}={{{level:g}*vdd}}" for index, level in enumerate(LEVELS))
        body = f"""
.csparam vh={{vdd/2}}
{levels}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* clock, 10 ns at 50% duty, low first
vclk clk_src 0 pulse(0 {{vdd}} 5n 50p 50p 4.95n 10n)
xclkbuf clk clk_src vdrv 0 sg13g2_buf_4

* inputs launched at the falling edge, through kit buffers and the macro's input latches;
* a1 to a3 stay low, so their latches are left out and counted with the data-latch gate in the
* gate load below; the data latches open only before a write
{sources}
{latches}
xopenn 0 lat_open 0 0 sg13_lv_nmos w=1.55u l=0.13u ng=4 m=1
xopenp vdd lat_open vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=4 m=1
clat lat_open 0 5f

.nodeset v(lat_open)={{vdd}} v(wlen)=0 v(en)=0 v(we)=0 v(code0)={{vdd}} v(code1)=0 v(code2)={{vdd}}

xtiming clk en we tap pre_n wlen wen rstart sae lat_open vdd 0 timing_control
xdelay en rstart code0 code1 code2 tap vdd 0 delay_line
cwlen wlen 0 6f

* The decoder's path to rows 0 and 1 with A1 to A3 low, as spice/decoder.spice wires it: every
* predecoder, the NOR and wordline driver of rows 0 and 1, the other drivers' wlen gates, and the NOR inputs of the other rows on the
* three predecoded lines that switch. The other wordlines stay low.
xbuf0 a0 a0_t a0_c vdd 0 addr_buf
xpa0 a0_c vdd pa_n0 vdd 0 predecode_nand2
xpa1 a0_t vdd pa_n1 vdd 0 predecode_nand2
xpa2 a0_c 0 pa_n2 vdd 0 predecode_nand2
xpa3 a0_t 0 pa_n3 vdd 0 predecode_nand2
xpb0 vdd vdd pb_n0 vdd 0 predecode_nand2
xpb1 0 vdd pb_n1 vdd 0 predecode_nand2
xpb2 vdd 0 pb_n2 vdd 0 predecode_nand2
xpb3 0 0 pb_n3 vdd 0 predecode_nand2
xrow0 pa_n0 pb_n0 sel0 vdd 0 row_nor2
xrow1 pa_n1 pb_n0 sel1 vdd 0 row_nor2
xdrv0 sel0 wlen wl0 vdd 0 wl_driver
xdrv1 sel1 wlen wl1 vdd 0 wl_driver
* wlen gates of the other fourteen wordline drivers
xdrvenn 0 wlen 0 0 sg13_lv_nmos w=14u l=0.13u ng=14 m=1
xdrvenp vdd wlen vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=14 m=1
xpa0n 0 pa_n0 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3 m=1
xpa0p vdd pa_n0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=3 m=1
xpa1n 0 pa_n1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3 m=1
xpa1p vdd pa_n1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=3 m=1
xpb0n 0 pb_n0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=2 m=1
xpb0p vdd pb_n0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 m=1
cpa0 pa_n0 0 6f
cpa1 pa_n1 0 6f
cpb0 pb_n0 0 6f

* the column that is read, rows 0, 2, 4 ... holding 1
xcol bl blb wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen 0 sae q vdd 0 0 column
cq q 0 10f
{cell_states('xcol', lambda row: row % 2 == 0)}
.ic v(xcol.{self.sense_node('hold_q')})=0 v(xcol.{self.sense_node('hold_qn')})={{vdd}}

* the fifteen other columns: their sense amplifiers on a held bitline, the access gates on the two
* wordlines in use, the precharge and write-enable gates, and their wiring from the extraction
rsbl vdd sbl 1k
rsblb vdd sblb 1k
rsblbdown sblb 0 20k
{loads}
{gates}
xpreload vdd pre_n vdd vdd sg13_lv_pmos w=18u l=0.13u ng=45 m=1
xwenload 0 wen 0 0 sg13_lv_nmos w=30u l=0.13u ng=30 m=1
csaewire sae 0 {wire['sae']:.4g}
cprewire pre_n 0 {wire['pre_n']:.4g}
cwenwire wen 0 {wire['wen']:.4g}
cwl0wire wl0 0 {wire['wl0']:.4g}
cwl1wire wl1 0 {wire['wl1']:.4g}

.save v(clk) v(sae) v(wl0) v(wl1) v(q) v(bl) v(blb)
.option reltol=1e-4

.control
tran 20p {stop:g}n 0 1n
{chr(10).join(measures)}
.endc
"""
        wanted = [f"read{read}_code{code}_{name}" for read, code in enumerate(SLICE_CODES) for name in ("sae_ps", "dv_mv")]
        wanted += [f"read{read}_level{index}_ps" for read in range(2) for index in range(len(LEVELS))]
        wanted += ["read0_out_ps", "read1_out_ps"]
        return self.ngspice("slice_timing", self.deck("one column read through the periphery, every code", body,
                                                       ["delay_line.spice"]), wanted)

    def macro_read(self):
        """CLK to Q of the whole macro on transistors: a write, then a read that moves every bit of Q."""
        cycles = len(MACRO_CYCLES)
        stop = PERIOD * cycles
        signals = {"en": [1] * cycles, "we": [write for write, _, _ in MACRO_CYCLES]}
        signals |= {f"a{bit}": [row >> bit & 1 for _, row, _ in MACRO_CYCLES] for bit in range(4)}
        signals |= {f"d{bit}": [data >> bit & 1 for _, _, data in MACRO_CYCLES] for bit in range(16)}
        signals |= {f"code{bit}": [DEFAULT_CODE >> bit & 1] * cycles for bit in range(3)}
        sources = "\n".join(f"v{name} {name}_src 0 {pwl(levels, EN_RISE)}\nx{name}drv {name} {name}_src vdrv 0 sg13g2_buf_2"
                            for name, levels in signals.items())
        pins = "clk en we a0 a1 a2 a3 " + " ".join(f"d{bit}" for bit in range(16)) + " code0 code1 code2 "
        pins += " ".join(f"q{bit}" for bit in range(16))
        states = []
        for column in range(16):
            states.append(cell_states(f"xmacro.xcore.xcol{column}", lambda row: power_up(row, column)))
            high = (~WORD >> column) & 1
            states.append(f".ic v(xmacro.xcore.xcol{column}.{self.sense_node('hold_q')})={'{vdd}' if high else '0'} "
                          f"v(xmacro.xcore.xcol{column}.{self.sense_node('hold_qn')})={'0' if high else '{vdd}'}")

        measures = ["let worst = 0", "let errors = 0"]
        memory = {row: power_up_word(row) for row in range(16)}
        previous = ~WORD & 0xFFFF
        for cycle, (write, row, data) in enumerate(MACRO_CYCLES):
            edge = PERIOD / 2 + cycle * PERIOD
            if write:
                memory[row] = data
                continue
            expected = memory[row]
            measures += [
                f"meas tran t_clk{cycle} when v(clk)=vh rise=1 from={edge - 1:g}n to={edge + 1:g}n",
                f"meas tran t_sae{cycle} when v(xmacro.xcore.sae)=vh rise=1 from={edge:g}n to={edge + PERIOD / 2:g}n",
                f"let sae{cycle}_ps = (t_sae{cycle} - t_clk{cycle}) * 1e12",
                f'echo "transistor_read{cycle}_sae_ps = $&sae{cycle}_ps"',
            ]
            for bit in range(16):
                if (previous ^ expected) >> bit & 1:
                    measures += [
                        f"meas tran t_q{cycle}_{bit} when v(q{bit})=vh cross=1 from={edge:g}n to={min(edge + PERIOD, stop):g}n",
                        f"if t_q{cycle}_{bit} - t_clk{cycle} > worst",
                        f"  let worst = t_q{cycle}_{bit} - t_clk{cycle}",
                        "end",
                    ]
                measures += [
                    f"meas tran q_end{cycle}_{bit} find v(q{bit}) at={min(edge + PERIOD, stop) - 0.1:g}n",
                    f"let errors = errors + ((q_end{cycle}_{bit} gt vh) ne {expected >> bit & 1})",
                ]
            previous = expected
        measures += ["let access_ps = worst * 1e12", 'echo "transistor_access_ps = $&access_ps"',
                     'echo "transistor_errors = $&errors"']
        body = f"""
.csparam vh={{vdd/2}}
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}

* clock, 10 ns at 50% duty, low first
vclk clk_src 0 pulse(0 {{vdd}} 5n 50p 50p 4.95n 10n)
xclkdrv clk clk_src vdrv 0 sg13g2_buf_4

* inputs through kit buffers
{sources}

xmacro {pins} vdd 0 sram16x16
{chr(10).join(f"cq{bit} q{bit} 0 10f" for bit in range(16))}

* power-up state of every cell and output latch, so none starts metastable
{chr(10).join(states)}

.save v(clk) v(xmacro.xcore.sae) {" ".join(f"v(q{bit})" for bit in range(16))}
* gmin stepping straight away, because direct Newton does not settle the macro's latches
.option noopiter reltol=1e-4

.control
tran 20p {stop:g}n 0 1n
{chr(10).join(measures)}
.endc
"""
        return self.ngspice("macro_read", self.deck("whole macro: a write and a read at the default code", body,
                                                    ["decoder.spice", "delay_line.spice", "sram16x16.spice"]),
                            ["transistor_access_ps", "transistor_errors", f"transistor_read{cycles - 1}_sae_ps"])

    def model_read(self, name, parameters, words, accesses):
        """The model in Icarus with the measured parameters: rows start with words, and each access is
        (write, row, data, expected word, code)."""
        params = self.folder / f"{name}.params"
        sequence = self.folder / f"{name}.sequence"
        log = self.folder / f"{name}.log"
        lines = [f"{key} " + " ".join(f"{value:.6g}" for value in values) for key, values in parameters.items()]
        lines += [f"word {row} {word:04x}" for row, word in enumerate(words)]
        params.write_text("\n".join(lines) + "\n")
        sequence.write_text("".join(f"{write} {row:x} {data:04x} {expected:04x} {code}\n"
                                    for write, row, data, expected, code in accesses))

        compiled = self.folder / "model.vvp"
        commands = [["vvp", "-n", str(compiled), f"+params={params}", f"+sequence={sequence}", f"+en_rise={EN_RISE}"]]
        if not compiled.exists():
            commands.insert(0, ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_read_tb", "-o",
                                str(compiled), str(MODEL), str(READ_BENCH)])
        with open(log, "w") as out:
            for command in commands:
                out.write("$ " + " ".join(command) + "\n")
                out.flush()
                done = subprocess.run(command, cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
                if done.returncode != 0:
                    raise BenchError(f"{command[0]} stopped with exit code {done.returncode}; see {log}")
        output = log.read_text(errors="replace")
        values = {key.lower(): float(value) for key, value in FIGURE.findall(output)}
        if "model_access_ns" not in values or "model_errors" not in values:
            raise BenchError(f"the model gave no access time; see {log}")
        if values["model_errors"] != 0:
            raise BenchError(f"the model read {values['model_errors']:.0f} words wrong; see {log}")
        return values


def regeneration(resolve_ps):
    """Least-squares slope of SAE to Q against the log of the differential beyond the offset (ns)."""
    points = [(math.log(extra), delay * 1e-3) for extra, delay in zip(RESOLVE_MV, resolve_ps)]
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return -slope


def main():
    bench = Bench()
    column = bench.column_currents()
    pair = bench.bitline_pair((column["i_read0_ua"] + column["i_read1_ua"]) / 2)
    offset = bench.sense_offset()
    timing = bench.slice_timing()
    macro = bench.macro_read()

    # a cell that flipped under its own read would make its current meaningless
    for side in ("held0_low_v", "held1_low_v", "alone0_low_v", "alone1_low_v"):
        if not 0 <= column[side] < 0.5 * bench.vdd:
            raise BenchError(f"the cell read for its current did not hold its value ({side} = {column[side]:.3f} V)")
    if macro["transistor_errors"] != 0:
        raise BenchError(f"the transistor macro read {macro['transistor_errors']:.0f} bits wrong")

    # wordline and read-current tables, each the mean of both reads or both sides
    currents = (column["i_read0_ua"], column["i_read1_ua"])
    wordline = [sum(timing[f"read{read}_level{index}_ps"] for read in (0, 1)) / 2e3 for index in range(len(LEVELS))]
    shape = [sum(column[f"read{held}_wl{index}_ua"] / currents[held] for held in (0, 1)) / 2
             for index in range(len(LEVELS))]
    bitline = [sum(column[f"read{held}_bl{index}_ua"] / column[f"read{held}_alone_ua"] for held in (0, 1)) / 2
               for index in range(len(BITLINE_LEVELS))]
    delays = [0.0] * 8
    for read, code in enumerate(SLICE_CODES):
        delays[code] = timing[f"read{read}_code{code}_sae_ps"] * 1e-3
    outputs = [(timing[f"read{read}_out_ps"] * 1e-3, SLICE_CODES[read]) for read in (0, 1)]
    t_out, out_code = max(outputs)
    tau = regeneration([offset[f"resolve{index}_ps"] for index in range(len(RESOLVE_MV))])
    parameters = {
        "vdd_v": [bench.vdd],
        "wordline_ns": wordline,
        "read_shape": shape,
        "bitline_shape": bitline,
        "t_sae_ns": delays,
        "t_out_ns": [t_out, out_code],
        "tau_ns": [tau],
        "c_bl_ff": [pair["c_pair_ff"]],
        "i_read_ua": list(currents),
        "offset_mv": [offset["offset_mv"]],
    }

    # the macro read, on the transistor macro's own sequence and starting rows
    memory = [power_up_word(row) for row in range(16)]
    accesses = []
    for write, row, data in MACRO_CYCLES:
        if write:
            memory[row] = data
        accesses.append((write, row, data, memory[row], DEFAULT_CODE))
    model = bench.model_read("model_access", parameters, [power_up_word(row) for row in range(16)], accesses)

    # The slope: the slice's column holds 1 in its even rows and reads row 1 at both codes,
    # so the model reads the same row of the same pattern.
    reads = [SLICE_CODES.index(code) for code in SLOPE_CODES]
    if len({read % 2 for read in reads}) != 1:
        raise BenchError("the slope's two codes are read from different rows of the slice")
    row = reads[0] % 2
    slice_words = [0xFFFF if index % 2 == 0 else 0x0000 for index in range(16)]
    probe = bench.model_read("model_slope", parameters, slice_words,
                             [(0, row, 0, slice_words[row], code) for code in SLOPE_CODES])
    sign = 1 if slice_words[row] & 1 else -1
    transistor_dv = [sign * timing[f"read{read}_code{code}_dv_mv"] for read, code in zip(reads, SLOPE_CODES)]
    model_dv = [sign * probe[f"model_read{index}_dv_mv"] for index in range(len(SLOPE_CODES))]
    slope_transistor = transistor_dv[1] - transistor_dv[0]
    slope_model = model_dv[1] - model_dv[0]
    if slope_transistor <= 0:
        raise BenchError(f"the slice's differential did not grow from code {SLOPE_CODES[0]} to code {SLOPE_CODES[1]}")

    transistor_ns = macro["transistor_access_ps"] * 1e-3
    error = 100 * abs(model["model_access_ns"] - transistor_ns) / transistor_ns
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"transistor_sae_ns = {macro[f'transistor_read{len(MACRO_CYCLES) - 1}_sae_ps'] * 1e-3:.4f}")
    print(f"i_read_ua = {sum(currents) / 2:.4g}")
    print(f"i_read0_ua = {currents[0]:.4g}")
    print(f"i_read1_ua = {currents[1]:.4g}")
    print(f"offset_mv = {offset['offset_mv']:.4g}")
    print(f"c_bl_ff = {parameters['c_bl_ff'][0]:.4g}")
    print(f"c_bl_single_ff = {(column['c_bl_ff'] + column['c_blb_ff']) / 2:.4g}")
    print(f"precharge_lift_mv = {pair['precharge_lift_mv']:.1f}")
    print(f"t_wl_ns = {wordline[LEVELS.index(0.5)]:.4f}")
    print(f"t_wl_rise_ns = {wordline[LEVELS.index(0.9)] - wordline[LEVELS.index(0.1)]:.4f}")
    print(f"t_out_ns = {t_out:.4f}")
    print(f"t_out_rise_ns = {outputs[0][0]:.4f}")
    print(f"t_out_fall_ns = {outputs[1][0]:.4f}")
    print(f"tau_ps = {tau * 1e3:.2f}")
    for code, delay in enumerate(delays):
        print(f"delay_c{code}_ns = {delay:.4f}")
    for read, code in enumerate(SLICE_CODES):
        print(f"transistor_dv_c{code}_mv = {timing[f'read{read}_code{code}_dv_mv']:.2f}")
    for code, value in zip(SLOPE_CODES, model_dv):
        print(f"model_dv_c{code}_mv = {sign * value:.2f}")
    print(f"slope_transistor_mv = {slope_transistor:.2f}")
    print(f"slope_model_mv = {slope_model:.2f}")
    print(f"slope_error_pct = {100 * abs(slope_model - slope_transistor) / slope_transistor:.3f}")
    print(f"error_pct = {error:.3f}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
