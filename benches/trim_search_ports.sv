`timescale 1ns / 1ps

// ngspice's d_cosim with Icarus stalls on a port wider than 32 bits, so the macro's calibration bench runs the
// search through this wrapper, which gives each column's code a port of its own in the order of trim.
module trim_search_ports (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] dout,
    output logic        cal,
    output logic        done,
    output logic [4:0]  trim15, trim14, trim13, trim12, trim11, trim10, trim9, trim8,
    output logic [4:0]  trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0,
    output logic [15:0] out_of_range
);

  logic [79:0] trim;

  trim_search #(.COLUMNS(16)) search (.clk, .rst_n, .start, .dout, .cal, .done, .trim, .out_of_range);

  assign {trim15, trim14, trim13, trim12, trim11, trim10, trim9, trim8,
          trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0} = trim;

endmodule
