// Testbench that plays a file of port events into an array model and prints what it reads.
`timescale 1ps/1ps

module player;
  reg vdd;
  reg vss;
  reg we;
  reg pchg_b;
  reg [`ROWS-1:0] rwl;
  reg [`ROWS-1:0] wwl;
  reg [`COLUMNS-1:0] din;
  wire vdd_net = vdd;
  wire vss_net = vss;
  wire [`COLUMNS-1:0] bl;
  wire [`COLUMNS-1:0] blb;

  // the array from -DARRAY, -DROWS and -DCOLUMNS, and -DSIX_T for a 6T one
`ifdef SIX_T
  `ARRAY dut (.BL(bl), .BLB(blb), .WL(rwl), .PCHG_B(pchg_b), .WE(we), .DIN(din),
              .VDD(vdd_net), .VSS(vss_net));
`else
  `ARRAY dut (.BL(bl), .BLB(blb), .RWL(rwl), .WWL(wwl), .PCHG_B(pchg_b), .WE(we), .DIN(din),
              .VDD(vdd_net), .VSS(vss_net));
`endif

  function level(input integer value);
    level = value == 0 ? 1'b0 : value == 1 ? 1'b1 : value == 2 ? 1'bx : 1'bz;
  endfunction

  integer file;
  integer fields;
  integer at;
  integer index;
  integer value;
  integer line;
  reg [8*16:1] port;
  reg [8*1024:1] path;

  initial begin
    if (!$value$plusargs("events=%s", path)) begin
      $display("player: no +events=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("player: cannot open %0s", path);
      $finish;
    end

    // each line is "time_ps port index value", value 0, 1, 2 for x or 3 for z,
    // played in the file's order; port STROBE prints BL and BLB
    line = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %s %d %d\n", at, port, index, value);
      line = line + 1;
      if (fields != 4) begin
        $display("player: line %0d of the events is not time, port, index and value", line);
        $finish;
      end
      if (at < $time) begin
        $display("player: line %0d goes back in time", line);
        $finish;
      end
      #(at - $time);
      case (port)
        "VDD": vdd = level(value);
        "VSS": vss = level(value);
        "WE": we = level(value);
        "PCHG_B": pchg_b = level(value);
        "RWL": rwl[index] = level(value);
        "WWL": wwl[index] = level(value);
        "DIN": din[index] = level(value);
        "STROBE": $display("read %0d %0d %b %b", at, index, bl, blb);
        "END": ;
        default: begin
          $display("player: line %0d names no port", line);
          $finish;
        end
      endcase
    end

`ifndef SYNTHESIS
    $display("count violations %0d", dut.violations);
    $display("count we_width %0d", dut.violations_we_width);
    $display("count we_low %0d", dut.violations_we_low);
    $display("count din_setup %0d", dut.violations_din_setup);
    $display("count we_hold %0d", dut.violations_we_hold);
`ifndef SIX_T
    $display("count w3_rwl_alone %0d", dut.violations_w3_rwl_alone);
    $display("count w4_wwl_we_low %0d", dut.violations_w4_wwl_we_low);
`endif
    $display("count w4_we_setup %0d", dut.violations_w4_we_setup);
    $display("count w5_din_change %0d", dut.violations_w5_din_change);
    $display("count w9_pchg_we %0d", dut.violations_w9_pchg_we);
    $display("count w9_pchg_read %0d", dut.violations_w9_pchg_read);
`endif
    $display("player: done at %0d", $time);
    $finish;
  end
endmodule
