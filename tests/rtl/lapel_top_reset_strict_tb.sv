// The reset bench itself always exits 0, since a sign-off script reads its count. This copy
// fails on any unknown output, so that make test-rtl catches one. Icarus looks for the
// include from the working directory, which is the repository root under make.
`include "tests/rtl/lapel_top_reset_tb.sv"

`timescale 1ps / 1ps

module lapel_top_reset_strict_tb;

  lapel_top_reset_tb #(.Strict(1'b1)) bench ();

endmodule
