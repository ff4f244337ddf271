// Behavioural model of the 2 x 2 array of 5T cells, with its timing checks.
// Written by purl_tiles/views/verilog.py from the cycle times of purl_tiles/benches/timing.py.
`timescale 1ns/1ps

module array_2x2_5t (BL, BLB, RWL, WWL, PCHG_B, WE, DIN, VDD, VSS);
  inout [1:0] BL;
  inout [1:0] BLB;
  input [1:0] RWL;
  input [1:0] WWL;
  input PCHG_B;
  input WE;
  input [1:0] DIN;
  inout VDD;
  inout VSS;

  localparam ROWS = 2;
  localparam COLUMNS = 2;

  // CYCLE AT THE PORTS, NS BETWEEN 50 PERCENT POINTS
  localparam real WE_MAX_NS = 58.5;       // widest WE pulse
  localparam real WE_LOW_NS = 10.0;       // WE low between two pulses
  localparam real DIN_SETUP_NS = 1.0;     // DIN valid before WE rises
  localparam real DIN_HOLD_NS = 1.0;      // DIN held after WE falls
  localparam real WE_SETUP_NS = 7.0;      // WE up before the earlier word line
  localparam real WE_HOLD_NS = 1.0;       // WE down after the later word line
  localparam real WL_SKEW_NS = 0.5;       // RWL ahead of WWL, or behind it
  localparam real PCHG_LEAD_NS = 1.0;     // PCHG_B up before WE rises
  localparam real PRECISION_NS = 0.001;   // the time precision
  localparam real TOLERANCE_NS = 0.0005;  // half the precision

  wire [ROWS-1:0] rwl = RWL;
  wire [ROWS-1:0] wwl = WWL;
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

`ifndef SYNTHESIS
  // TIMING CHECKS
  // Each broken rule prints a line starting "timing:" and counts in
  // violations and in its own counter. A flag in a WE pulse or as it falls
  // stores x in the rows the pulse writes, a flag on a row stores x in that
  // row, and DIN changing within the hold after WE falls stores x in the
  // rows the pulse wrote.
  integer violations = 0;
  integer violations_we_width = 0;
  integer violations_we_low = 0;
  integer violations_din_setup = 0;
  integer violations_we_hold = 0;
  integer violations_w3_rwl_alone = 0;
  integer violations_w4_wwl_we_low = 0;
  integer violations_w4_we_setup = 0;
  integer violations_w5_din_change = 0;
  integer violations_w9_pchg_we = 0;
  integer violations_w9_pchg_read = 0;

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

  task flag_we_width(input real lasted);
    begin
      violations_we_width = violations_we_width + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: we_width: WE high for %0.3f ns, over %0g ns (%0s at %0.3f ns)",
               lasted, WE_MAX_NS, where, $realtime);
    end
  endtask

  task flag_we_low(input real lasted);
    begin
      violations_we_low = violations_we_low + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: we_low: WE low for %0.3f ns, under %0g ns (%0s at %0.3f ns)",
               lasted, WE_LOW_NS, where, $realtime);
    end
  endtask

  task flag_din_setup(input real lead);
    begin
      violations_din_setup = violations_din_setup + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: din_setup: DIN changed %0.3f ns before WE rose, under %0g ns (%0s at %0.3f ns)",
               lead, DIN_SETUP_NS, where, $realtime);
    end
  endtask

  task flag_we_hold(input real hold);
    begin
      violations_we_hold = violations_we_hold + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: we_hold: WE fell %0.3f ns after the later word line, under %0g ns (%0s at %0.3f ns)",
               hold, WE_HOLD_NS, where, $realtime);
    end
  endtask

  task flag_we_hold_high;
    begin
      violations_we_hold = violations_we_hold + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: we_hold: WE fell with a word line high (%0s at %0.3f ns)",
               where, $realtime);
    end
  endtask

  task flag_w3_rwl_alone(input real lasted, input integer row);
    begin
      violations_w3_rwl_alone = violations_w3_rwl_alone + 1;
      violations = violations + 1;
      spoil_row(row);
      $display("timing: w3_rwl_alone: RWL[%0d] high with WE high and WWL[%0d] low for %0.3f ns, over %0g ns (%0s at %0.3f ns)",
               row, row, lasted, WL_SKEW_NS, where, $realtime);
    end
  endtask

  task flag_w4_wwl_we_low(input real lasted, input integer row);
    begin
      violations_w4_wwl_we_low = violations_w4_wwl_we_low + 1;
      violations = violations + 1;
      spoil_row(row);
      $display("timing: w4_wwl_we_low: WWL[%0d] high for %0.3f ns while WE is low (%0s at %0.3f ns)",
               row, lasted, where, $realtime);
    end
  endtask

  task flag_w4_we_setup(input real lead, input integer row);
    begin
      violations_w4_we_setup = violations_w4_we_setup + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: w4_we_setup: WE leads the word lines of row %0d by %0.3f ns, under %0g ns (%0s at %0.3f ns)",
               row, lead, WE_SETUP_NS, where, $realtime);
    end
  endtask

  task flag_w5_din_change;
    begin
      violations_w5_din_change = violations_w5_din_change + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: w5_din_change: DIN changed while WE is high (%0s at %0.3f ns)",
               where, $realtime);
    end
  endtask

  task flag_w5_din_hold(input real after);
    begin
      violations_w5_din_change = violations_w5_din_change + 1;
      violations = violations + 1;
      spoil_written;
      $display("timing: w5_din_change: DIN changed %0.3f ns after WE fell, under %0g ns (%0s at %0.3f ns)",
               after, DIN_HOLD_NS, where, $realtime);
    end
  endtask

  task flag_w9_pchg_we(input real lasted);
    begin
      violations_w9_pchg_we = violations_w9_pchg_we + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: w9_pchg_we: PCHG_B low for %0.3f ns while WE is high (%0s at %0.3f ns)",
               lasted, where, $realtime);
    end
  endtask

  task flag_w9_pchg_lead(input real lead);
    begin
      violations_w9_pchg_we = violations_w9_pchg_we + 1;
      violations = violations + 1;
      spoil_pulse;
      $display("timing: w9_pchg_we: PCHG_B rose %0.3f ns before WE, under %0g ns (%0s at %0.3f ns)",
               lead, PCHG_LEAD_NS, where, $realtime);
    end
  endtask

  task flag_w9_pchg_read(input real lasted, input integer row);
    begin
      violations_w9_pchg_read = violations_w9_pchg_read + 1;
      violations = violations + 1;
      spoil_row(row);
      $display("timing: w9_pchg_read: PCHG_B low for %0.3f ns while RWL[%0d] is high (%0s at %0.3f ns)",
               lasted, row, where, $realtime);
    end
  endtask

  // EPISODES
  // An episode is a condition that may hold for at most its limit. Its timer
  // flags it as soon as the limit has passed, and its end flags it if the
  // timer has not, so one that lasts past the end of a run is still flagged.
  localparam EPISODES = 8;
  reg [EPISODES-1:0] open = {EPISODES{1'b0}};
  reg [EPISODES-1:0] flagged;
  real opened_at [0:EPISODES-1];

  function real limit(input integer episode);
    limit = episode == 0 ? WE_MAX_NS
            : episode >= 2 + ROWS && episode < 2 + 2*ROWS ? WL_SKEW_NS : 0.0;
  endfunction

  task episodes;
    integer episode;
    reg [EPISODES-1:0] now_open;
    begin
      now_open = {wwl[1] === 1'b1 && WE !== 1'b1,
                  wwl[0] === 1'b1 && WE !== 1'b1,
                  WE === 1'b1 && rwl[1] === 1'b1 && wwl[1] !== 1'b1,
                  WE === 1'b1 && rwl[0] === 1'b1 && wwl[0] !== 1'b1,
                  rwl[1] === 1'b1 && PCHG_B !== 1'b1,
                  rwl[0] === 1'b1 && PCHG_B !== 1'b1,
                  WE === 1'b1 && PCHG_B !== 1'b1,
                  WE === 1'b1};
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
      if (episode == 0)
        flag_we_width(lasted);
      else if (episode == 1)
        flag_w9_pchg_we(lasted);
      else if (episode < 2 + ROWS)
        flag_w9_pchg_read(lasted, episode - 2);
      else if (episode < 2 + 2*ROWS)
        flag_w3_rwl_alone(lasted, episode - 2 - ROWS);
      else
        flag_w4_wwl_we_low(lasted, episode - 2 - 2*ROWS);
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

`endif
endmodule
