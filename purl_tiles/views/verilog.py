import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from purl_tiles import tiler
from purl_tiles.benches import timing

GENERATOR = "purl_tiles/views/verilog.py"
PRECISION_NS = 0.001          # the model's time precision, 1 ps
# A limit is broken only by more than half the precision, so that a time
# on the limit itself passes whatever its rounding to the picosecond
TOLERANCE_NS = PRECISION_NS / 2
WORD_LINES = {("RWL", "WWL"): "5t", ("WL",): "6t"}


class VerilogError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str             # the counter's suffix and the message's first word
    origin: str           # the review finding it answers
    cells: tuple          # the bitcells it applies to


BOTH = ("5t", "6t")
RULES = (
    Rule("we_width", "second review, case 3", BOTH),
    Rule("we_low", "second review, case 3", BOTH),
    Rule("din_setup", "second review, case 3", BOTH),
    Rule("we_hold", "second review, case 3", BOTH),
    # with RWL and WWL one line in the 6T, W3 cannot happen and WWL high with WE low is a read
    Rule("w3_rwl_alone", "W3", ("5t",)),
    Rule("w4_wwl_we_low", "W4", ("5t",)),
    Rule("w4_we_setup", "W4", BOTH),
    Rule("w5_din_change", "W5", BOTH),
    Rule("w9_pchg_we", "W9", BOTH),
    Rule("w9_pchg_read", "W9", BOTH),
)


def kind(recipe):
    """5t or 6t, from the recipe's word lines; a recipe without a driver row
    has no WE or DIN and cannot be written, so it is refused."""
    cell = WORD_LINES.get(tuple(recipe.wordlines))
    if cell is None:
        raise VerilogError(f"{recipe.name}: no model for word lines {', '.join(recipe.wordlines)}")
    if recipe.leaves.driver is None:
        raise VerilogError(f"{recipe.name}: the array has no write driver row, so no WE or DIN")
    return cell


def rules(recipe):
    cell = kind(recipe)
    return [rule for rule in RULES if cell in rule.cells]


def buses(recipe):
    """(name, width) of each port in array_ports order, width None for a
    single bit, with every bus indexed from 0 without a gap."""
    found, widths = [], {}
    for port in tiler.array_ports(recipe):
        name, _, index = port.partition("[")
        if name not in widths:
            found.append(name)
            widths[name] = []
        widths[name].append(int(index.rstrip("]")) if index else None)
    result = []
    for name in found:
        indices = widths[name]
        if indices == [None]:
            result.append((name, None))
        elif indices == list(range(len(indices))):
            result.append((name, len(indices)))
        else:
            raise VerilogError(f"{recipe.name}: port {name} is not one bus indexed from 0")
    return result


def real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise VerilogError(f"{name} = {value!r} is not a time")
    return repr(float(value))


# MODEL TEXT
DIRECTIONS = {"BL": "inout", "BLB": "inout", "VDD": "inout", "VSS": "inout"}

STORAGE = """\
  wire powered = VDD === 1'b1 && VSS === 1'b0;

  // STORAGE
  reg [ROWS*COLUMNS-1:0] stored;    // cell (r, c) at bit r*COLUMNS + c, x until written
  reg [ROWS-1:0] selected;          // rows with both word lines high in this WE pulse
  reg [ROWS-1:0] unsure;            // rows this pulse may have written, stored as x
  reg [ROWS-1:0] written;           // rows the last pulse wrote
  reg in_pulse = 1'b0;
  reg spoilt = 1'b0;                // a flagged pulse stores x

  // WRITE
  // The rows selected while WE is high take DIN as WE falls. A word line
  // already high as WE rises breaks the setup, so the pulse is spoilt.
  always @(WE or PCHG_B or rwl or wwl or DIN or VDD or VSS) begin : write
    integer row;
    row = 0;
`ifndef SYNTHESIS
    edges;
`endif

    if (WE === 1'b1 && !in_pulse) begin
      in_pulse = 1'b1;
      selected = {ROWS{1'b0}};
      unsure = {ROWS{1'b0}};
      spoilt = (rwl | wwl) !== {ROWS{1'b0}};
`ifndef SYNTHESIS
      we_rose;
`endif
    end

    if (in_pulse)
      for (row = 0; row < ROWS; row = row + 1)
        if (rwl[row] === 1'b1 && wwl[row] === 1'b1)
          selected[row] = 1'b1;
        else if (wwl[row] !== 1'b0 || rwl[row] !== 1'b0 && rwl[row] !== 1'b1)
          unsure[row] = 1'b1;

    if (WE !== 1'b1 && in_pulse) begin
`ifndef SYNTHESIS
      we_fell;
`endif
      for (row = 0; row < ROWS; row = row + 1)
        if (selected[row])
          stored[row*COLUMNS +: COLUMNS] = spoilt || !powered || WE !== 1'b0
                                           ? {COLUMNS{1'bx}} : DIN;
        else if (unsure[row])
          stored[row*COLUMNS +: COLUMNS] = {COLUMNS{1'bx}};
      written = selected | unsure;
      in_pulse = 1'b0;
      spoilt = 1'b0;
    end

`ifndef SYNTHESIS
    if (!powered)
      stored = {ROWS*COLUMNS{1'bx}};
    episodes;
`endif
  end

"""

BIT_LINES_5T = """\
  // BIT LINES
  // A read is the wired AND of the rows whose RWL is high, since a stored 0
  // pulls BL low. The driver holds BLB low but in a write of 0.
  reg [COLUMNS-1:0] bl_drive;
  reg [COLUMNS-1:0] blb_drive;

  always @* begin : bit_lines
    integer row;
    reg [COLUMNS-1:0] sensed;
    reg reading;
    sensed = {COLUMNS{1'b1}};
    reading = 1'b0;
    for (row = 0; row < ROWS; row = row + 1)
      if (rwl[row] !== 1'b0) begin
        reading = 1'b1;
        sensed = sensed & (rwl[row] === 1'b1 ? stored[row*COLUMNS +: COLUMNS]
                           : stored[row*COLUMNS +: COLUMNS] | {COLUMNS{1'bx}});
      end

    blb_drive = {COLUMNS{1'b0}};
    if (!powered || WE !== 1'b0 && WE !== 1'b1) begin
      bl_drive = {COLUMNS{1'bx}};
      blb_drive = {COLUMNS{1'bx}};
    end else if (WE === 1'b1) begin
      // the precharge fights the driver's 0
      bl_drive = PCHG_B === 1'b1 ? DIN : DIN | {COLUMNS{1'bx}};
      blb_drive = ~DIN;
    end else if (PCHG_B === 1'b0)
      bl_drive = {COLUMNS{1'b1}};
    else if (PCHG_B !== 1'b1)
      bl_drive = {COLUMNS{1'bx}};
    else if (reading)
      bl_drive = sensed;
    else
      bl_drive = {COLUMNS{1'bz}};     // floating at its precharged level
  end

  assign BL = bl_drive;
  assign BLB = blb_drive;

"""

BIT_LINES_6T = """\
  // BIT LINES
  // A read is the wired AND of the rows whose WL is high on each line, and
  // the precharge pulls both lines up.
  reg [COLUMNS-1:0] bl_drive;
  reg [COLUMNS-1:0] blb_drive;

  always @* begin : bit_lines
    integer row;
    reg [COLUMNS-1:0] sensed;
    reg [COLUMNS-1:0] sensed_b;
    reg reading;
    sensed = {COLUMNS{1'b1}};
    sensed_b = {COLUMNS{1'b1}};
    reading = 1'b0;
    for (row = 0; row < ROWS; row = row + 1)
      if (rwl[row] !== 1'b0) begin
        reading = 1'b1;
        sensed = sensed & (rwl[row] === 1'b1 ? stored[row*COLUMNS +: COLUMNS]
                           : stored[row*COLUMNS +: COLUMNS] | {COLUMNS{1'bx}});
        sensed_b = sensed_b & (rwl[row] === 1'b1 ? ~stored[row*COLUMNS +: COLUMNS]
                               : ~stored[row*COLUMNS +: COLUMNS] | {COLUMNS{1'bx}});
      end

    if (!powered || WE !== 1'b0 && WE !== 1'b1) begin
      bl_drive = {COLUMNS{1'bx}};
      blb_drive = {COLUMNS{1'bx}};
    end else if (WE === 1'b1) begin
      // the precharge fights the driver's 0 on either line
      bl_drive = PCHG_B === 1'b1 ? DIN : DIN | {COLUMNS{1'bx}};
      blb_drive = PCHG_B === 1'b1 ? ~DIN : ~DIN | {COLUMNS{1'bx}};
    end else if (PCHG_B === 1'b0) begin
      bl_drive = {COLUMNS{1'b1}};
      blb_drive = {COLUMNS{1'b1}};
    end else if (PCHG_B !== 1'b1) begin
      bl_drive = {COLUMNS{1'bx}};
      blb_drive = {COLUMNS{1'bx}};
    end else if (reading) begin
      bl_drive = sensed;
      blb_drive = sensed_b;
    end else begin
      bl_drive = {COLUMNS{1'bz}};     // floating at their precharged level
      blb_drive = {COLUMNS{1'bz}};
    end
  end

  assign BL = bl_drive;
  assign BLB = blb_drive;

"""

CHECKS_HEAD = """\
`ifndef SYNTHESIS
  // TIMING CHECKS
  // Each broken rule prints a line starting "timing:" and counts in
  // violations and in its own counter. A flag in a WE pulse or as it falls
  // stores x in the rows the pulse writes, a flag on a row stores x in that
  // row, and DIN changing within the hold after WE falls stores x in the
  // rows the pulse wrote.
"""

EDGES = """\
  real we_rose_at = -1.0e9;
  real we_fell_at = -1.0e9;
  real din_changed_at = -1.0e9;
  real pchg_rose_at = -1.0e9;
  real wl_rose_at = -1.0e9;
  real wl_fell_at = -1.0e9;
  reg [COLUMNS-1:0] din_was;
  reg pchg_was;
  reg [ROWS-1:0] rwl_was;
  reg [ROWS-1:0] wwl_was;
  reg [8*256:1] where;              // this instance, for the messages

  initial $sformat(where, "%m");

  task spoil_pulse;
    begin
      if (in_pulse)
        spoilt = 1'b1;
      else if ($realtime - we_fell_at <= TOLERANCE_NS)
        spoil_written;
    end
  endtask

  task spoil_written;
    integer row;
    begin
      for (row = 0; row < ROWS; row = row + 1)
        if (written[row])
          stored[row*COLUMNS +: COLUMNS] = {COLUMNS{1'bx}};
    end
  endtask

  task spoil_row(input integer row);
    begin
      stored[row*COLUMNS +: COLUMNS] = {COLUMNS{1'bx}};
      spoil_pulse;
    end
  endtask

  // DIN, PCHG_B AND WORD-LINE EDGES
  // Edges at one instant may reach the write process in any order, so each
  // check is decided from the times recorded so far and gives the same flag
  // either way.
  task edges;
    integer row;
    begin
      if (DIN !== din_was) begin
        if (in_pulse && $realtime - we_rose_at <= TOLERANCE_NS)
          flag_din_setup(0.0);
        else if (in_pulse)
          flag_w5_din_change;
        else if ($realtime - we_fell_at < DIN_HOLD_NS - TOLERANCE_NS)
          flag_w5_din_hold($realtime - we_fell_at);
        din_changed_at = $realtime;
        din_was = DIN;
      end

      if (PCHG_B !== pchg_was) begin
        if (PCHG_B === 1'b1) begin
          pchg_rose_at = $realtime;
          if (in_pulse && $realtime - we_rose_at <= TOLERANCE_NS)
            flag_w9_pchg_lead(0.0);
        end
        pchg_was = PCHG_B;
      end

      for (row = 0; row < ROWS; row = row + 1) begin
        if (rwl[row] === 1'b1 && rwl_was[row] !== 1'b1
            || wwl[row] === 1'b1 && wwl_was[row] !== 1'b1) begin
          wl_rose_at = $realtime;
          if (in_pulse && $realtime - we_rose_at < WE_SETUP_NS - TOLERANCE_NS)
            flag_w4_we_setup($realtime - we_rose_at, row);
        end
        if (rwl_was[row] === 1'b1 && rwl[row] !== 1'b1
            || wwl_was[row] === 1'b1 && wwl[row] !== 1'b1)
          wl_fell_at = $realtime;
      end
      rwl_was = rwl;
      wwl_was = wwl;
    end
  endtask

  // WE EDGES
  task we_rose;
    integer row;
    begin
      if ($realtime - we_fell_at < WE_LOW_NS - TOLERANCE_NS)
        flag_we_low($realtime - we_fell_at);
      if ($realtime - din_changed_at < DIN_SETUP_NS - TOLERANCE_NS)
        flag_din_setup($realtime - din_changed_at);
      if (PCHG_B === 1'b1 && $realtime - pchg_rose_at < PCHG_LEAD_NS - TOLERANCE_NS)
        flag_w9_pchg_lead($realtime - pchg_rose_at);
      for (row = 0; row < ROWS; row = row + 1)
        if (rwl[row] !== 1'b0 || wwl[row] !== 1'b0)
          flag_w4_we_setup(wl_rose_at - $realtime, row);
      we_rose_at = $realtime;
    end
  endtask

  task we_fell;
    begin
      if ((rwl | wwl) !== {ROWS{1'b0}})
        flag_we_hold_high;
      else if ($realtime - wl_fell_at < WE_HOLD_NS - TOLERANCE_NS)
        flag_we_hold($realtime - wl_fell_at);
      we_fell_at = $realtime;
    end
  endtask

"""

EPISODES = """\
  // EPISODES
  // An episode is a condition that may hold for at most its limit. Its timer
  // flags it as soon as the limit has passed, and its end flags it if the
  // timer has not, so one that lasts past the end of a run is still flagged.
  localparam EPISODES = @EPISODES@;
  reg [EPISODES-1:0] open = {EPISODES{1'b0}};
  reg [EPISODES-1:0] flagged;
  real opened_at [0:EPISODES-1];

  function real limit(input integer episode);
    limit = @LIMITS@;
  endfunction

  task episodes;
    integer episode;
    reg [EPISODES-1:0] now_open;
    begin
      now_open = {@CONDITIONS@};
      for (episode = 0; episode < EPISODES; episode = episode + 1)
        if (now_open[episode] && !open[episode]) begin
          opened_at[episode] = $realtime;
          flagged[episode] = 1'b0;
          open[episode] = 1'b1;
        end else if (!now_open[episode] && open[episode]) begin
          if (!flagged[episode]
              && $realtime - opened_at[episode] > limit(episode) + TOLERANCE_NS)
            flag_episode(episode);
          open[episode] = 1'b0;
        end
    end
  endtask

  task flag_episode(input integer episode);
    real lasted;
    begin
      flagged[episode] = 1'b1;
      lasted = $realtime - opened_at[episode];
@DISPATCH@
    end
  endtask

  genvar k;
  generate
    for (k = 0; k < EPISODES; k = k + 1) begin : watch
      always @(posedge open[k]) begin : timer
        #(limit(k) + PRECISION_NS);
        if (!flagged[k])
          flag_episode(k);
      end

      always @(negedge open[k])
        disable timer;
    end
  endgenerate

"""


def flag_task(name, arguments, body, messages, counter=None):
    counter = counter or name
    lines = [f"  task flag_{name}{f'({arguments})' if arguments else ''};", "    begin",
             f"      violations_{counter} = violations_{counter} + 1;",
             "      violations = violations + 1;"]
    lines += [f"      {line}" for line in body + sum(messages, [])]
    lines += ["    end", "  endtask", ""]
    return lines


def display(text, *values):
    """A $display of TEXT with the instance and the time appended."""
    arguments = ", ".join([*values, "where", "$realtime"])
    return [f'$display("timing: {text} (%0s at %0.3f ns)",', f"         {arguments});"]


def flags(cell):
    read_line = "RWL" if cell == "5t" else "WL"
    lines = []
    lines += flag_task("we_width", "input real lasted", ["spoil_pulse;"], [
        display("we_width: WE high for %0.3f ns, over %0g ns", "lasted", "WE_MAX_NS")])
    lines += flag_task("we_low", "input real lasted", ["spoil_pulse;"], [
        display("we_low: WE low for %0.3f ns, under %0g ns", "lasted", "WE_LOW_NS")])
    lines += flag_task("din_setup", "input real lead", ["spoil_pulse;"], [
        display("din_setup: DIN changed %0.3f ns before WE rose, under %0g ns",
                "lead", "DIN_SETUP_NS")])
    lines += flag_task("we_hold", "input real hold", ["spoil_pulse;"], [
        display("we_hold: WE fell %0.3f ns after the later word line, under %0g ns",
                "hold", "WE_HOLD_NS")])
    lines += flag_task("we_hold_high", "", ["spoil_pulse;"], [
        display("we_hold: WE fell with a word line high")], counter="we_hold")
    if cell == "5t":
        lines += flag_task("w3_rwl_alone", "input real lasted, input integer row",
                           ["spoil_row(row);"], [
            display("w3_rwl_alone: RWL[%0d] high with WE high and WWL[%0d] low for %0.3f ns, "
                    "over %0g ns", "row", "row", "lasted", "WL_SKEW_NS")])
        lines += flag_task("w4_wwl_we_low", "input real lasted, input integer row",
                           ["spoil_row(row);"], [
            display("w4_wwl_we_low: WWL[%0d] high for %0.3f ns while WE is low",
                    "row", "lasted")])
    lines += flag_task("w4_we_setup", "input real lead, input integer row", ["spoil_pulse;"], [
        display("w4_we_setup: WE leads the word lines of row %0d by %0.3f ns, under %0g ns",
                "row", "lead", "WE_SETUP_NS")])
    lines += flag_task("w5_din_change", "", ["spoil_pulse;"], [
        display("w5_din_change: DIN changed while WE is high")])
    lines += flag_task("w5_din_hold", "input real after", ["spoil_written;"], [
        display("w5_din_change: DIN changed %0.3f ns after WE fell, under %0g ns",
                "after", "DIN_HOLD_NS")], counter="w5_din_change")
    lines += flag_task("w9_pchg_we", "input real lasted", ["spoil_pulse;"], [
        display("w9_pchg_we: PCHG_B low for %0.3f ns while WE is high", "lasted")])
    lines += flag_task("w9_pchg_lead", "input real lead", ["spoil_pulse;"], [
        display("w9_pchg_we: PCHG_B rose %0.3f ns before WE, under %0g ns",
                "lead", "PCHG_LEAD_NS")], counter="w9_pchg_we")
    lines += flag_task("w9_pchg_read", "input real lasted, input integer row",
                       ["spoil_row(row);"], [
        display(f"w9_pchg_read: PCHG_B low for %0.3f ns while {read_line}[%0d] is high",
                "lasted", "row")])
    return lines


def episodes(recipe, cell):
    """The episodes section: WE's width and PCHG_B low with WE high, then one
    a row for PCHG_B low under a read word line and, in the 5T, for W3 and W4."""
    rows = recipe.rows
    conditions = ["WE === 1'b1", "WE === 1'b1 && PCHG_B !== 1'b1"]
    conditions += [f"rwl[{r}] === 1'b1 && PCHG_B !== 1'b1" for r in range(rows)]
    dispatch = ["      if (episode == 0)", "        flag_we_width(lasted);",
                "      else if (episode == 1)", "        flag_w9_pchg_we(lasted);"]
    if cell == "5t":
        conditions += [f"WE === 1'b1 && rwl[{r}] === 1'b1 && wwl[{r}] !== 1'b1"
                       for r in range(rows)]
        conditions += [f"wwl[{r}] === 1'b1 && WE !== 1'b1" for r in range(rows)]
        limits = ("episode == 0 ? WE_MAX_NS\n"
                  "            : episode >= 2 + ROWS && episode < 2 + 2*ROWS ? WL_SKEW_NS : 0.0")
        dispatch += ["      else if (episode < 2 + ROWS)",
                     "        flag_w9_pchg_read(lasted, episode - 2);",
                     "      else if (episode < 2 + 2*ROWS)",
                     "        flag_w3_rwl_alone(lasted, episode - 2 - ROWS);",
                     "      else",
                     "        flag_w4_wwl_we_low(lasted, episode - 2 - 2*ROWS);"]
    else:
        limits = "episode == 0 ? WE_MAX_NS : 0.0"
        dispatch += ["      else", "        flag_w9_pchg_read(lasted, episode - 2);"]
    concatenation = ",\n                  ".join(reversed(conditions))
    return (EPISODES.replace("@EPISODES@", str(len(conditions)))
            .replace("@LIMITS@", limits)
            .replace("@CONDITIONS@", concatenation)
            .replace("@DISPATCH@", "\n".join(dispatch)))


def model(recipe):
    """The Verilog model of RECIPE's array."""
    cell = kind(recipe)
    ports = buses(recipe)
    cells = "5T" if cell == "5t" else "6T"
    lines = [f"// Behavioural model of the {recipe.rows} x {recipe.columns} array of {cells} "
             "cells, with its timing checks.",
             f"// Written by {GENERATOR} from the cycle times of "
             "purl_tiles/benches/timing.py.",
             "`timescale 1ns/1ps", "",
             f"module {recipe.name} ({', '.join(name for name, _ in ports)});"]
    for name, width in ports:
        direction = DIRECTIONS.get(name, "input")
        lines.append(f"  {direction} {f'[{width - 1}:0] ' if width else ''}{name};")
    lines += ["", f"  localparam ROWS = {recipe.rows};", f"  localparam COLUMNS = {recipe.columns};",
              "", "  // CYCLE AT THE PORTS, NS BETWEEN 50 PERCENT POINTS"]
    times = [("WE_MAX_NS", timing.we_max_ns(), "widest WE pulse"),
             ("WE_LOW_NS", timing.WE_LOW_NS, "WE low between two pulses"),
             ("DIN_SETUP_NS", timing.DIN_SETUP_NS, "DIN valid before WE rises"),
             ("DIN_HOLD_NS", timing.DIN_HOLD_NS, "DIN held after WE falls"),
             ("WE_SETUP_NS", timing.WE_SETUP_NS, "WE up before the earlier word line"),
             ("WE_HOLD_NS", timing.WE_HOLD_NS, "WE down after the later word line")]
    if cell == "5t":
        times.append(("WL_SKEW_NS", timing.WL_SKEW_NS, "RWL ahead of WWL, or behind it"))
    times += [("PCHG_LEAD_NS", timing.PCHG_LEAD_NS, "PCHG_B up before WE rises"),
              ("PRECISION_NS", PRECISION_NS, "the time precision"),
              ("TOLERANCE_NS", TOLERANCE_NS, "half the precision")]
    declarations = [(f"  localparam real {name} = {real(name, value)};", comment)
                    for name, value, comment in times]
    width = max(len(text) for text, _ in declarations)
    for text, comment in declarations:
        lines.append(f"{text:<{width}}  // {comment}")
    lines.append("")
    if cell == "5t":
        lines += ["  wire [ROWS-1:0] rwl = RWL;", "  wire [ROWS-1:0] wwl = WWL;"]
    else:
        lines += ["  // WL opens both sides of a 6T cell, so it serves as both word lines",
                  "  wire [ROWS-1:0] rwl = WL;", "  wire [ROWS-1:0] wwl = WL;"]
    text = "\n".join(lines) + "\n"
    text += STORAGE
    text += BIT_LINES_5T if cell == "5t" else BIT_LINES_6T
    text += CHECKS_HEAD
    counters = ["violations"] + [f"violations_{rule.name}" for rule in rules(recipe)]
    text += "".join(f"  integer {name} = 0;\n" for name in counters) + "\n"
    text += EDGES
    text += "\n".join(flags(cell)) + "\n"
    text += episodes(recipe, cell)
    text += "`endif\nendmodule\n"
    return text


def write(recipe, out_path):
    out_path = Path(out_path)
    text = model(recipe)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.views.verilog",
        description="Writes the behavioural Verilog model, with its timing checks, of one "
                    "of the tiler's arrays.")
    parser.add_argument("recipe", metavar="RECIPE_NAME",
                        help=f"one of {', '.join(tiler.RECIPES)}")
    parser.add_argument("out", metavar="OUT", help="the .v file to write")
    arguments = parser.parse_args(argv)
    recipe = tiler.RECIPES.get(arguments.recipe)
    if recipe is None:
        print(f"verilog: no array named {arguments.recipe}; the arrays are "
              f"{', '.join(tiler.RECIPES)}", file=sys.stderr)
        return 2
    try:
        write(recipe, arguments.out)
    except (VerilogError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
