// One array macro with its pins left open, renamed by place_macro.tcl
module place_macro_top;
  array_macro u_array ();
endmodule
