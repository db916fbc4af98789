`timescale 1ns / 1ps

module trim_search #(
    parameter int COLUMNS = 16
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [COLUMNS - 1:0]   dout,
    output logic                   cal,
    output logic                   done,
    output logic [5 * COLUMNS - 1:0] trim,
    output logic [COLUMNS - 1:0]   out_of_range
);

  logic [2:0] step;
  logic       running;

  // Trials run on the rising edge as calibration cycles. DOUT is sampled and TRIM and CAL change on the
  // falling edge, so the code is stable from before the rising edge until the self-timed pulse ends.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      done    <= 1'b0;
      cal     <= 1'b0;
      step    <= 3'd4;
      for (int c = 0; c < COLUMNS; c++) begin
        trim[5 * c +: 5] <= 5'd16;
        out_of_range[c]  <= 1'b0;
      end
    end else if (!running) begin
      if (start) begin
        running <= 1'b1;
        done    <= 1'b0;
        cal     <= 1'b1;
        step    <= 3'd4;
        for (int c = 0; c < COLUMNS; c++) begin
          trim[5 * c +: 5] <= 5'd16;
          out_of_range[c]  <= 1'b0;
        end
      end
    end else begin
      // keep the trial bit while the column reads 1
      for (int c = 0; c < COLUMNS; c++) begin
        logic [4:0] code;
        code = trim[5 * c +: 5];
        if (!dout[c]) code[step] = 1'b0;
        if (step != 3'd0) code[step - 1] = 1'b1;
        trim[5 * c +: 5] <= code;
        if (step == 3'd0) out_of_range[c] <= (code == 5'd0) || (code == 5'd31);
      end
      if (step == 3'd0) begin
        running <= 1'b0;
        done    <= 1'b1;
        cal     <= 1'b0;
      end else begin
        step <= step - 3'd1;
      end
    end
  end

endmodule
