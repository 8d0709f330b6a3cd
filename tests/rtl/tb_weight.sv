// ---------------------------------------------------------------------------
// tb_weight.sv   Weight changes and reset restarts of the calibration logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_weight;

  localparam int CAL_CYCLES = 33;

  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       rst_n = 1'b1;
  logic       bias_ok = 1'b1;
  logic [7:0] weight = 8'h7f;
  logic       cal, sgn, trim_sign, half_step, cal_done;
  logic [6:0] mag;
  logic [3:0] trim_mag;

  int         failures = 0;
  int         changes = 0;
  logic [4:0] trim_pos, trim_neg;

  cal_fsm dut (
      .clk, .rst_n, .bias_ok, .cmp(1'b0), .weight,
      .cal, .sgn, .mag, .trim_sign, .trim_mag, .half_step, .cal_done
  );

  always #500 if (clk_on) clk = ~clk;

  // Rising edges from the release of reset to CAL_DONE
  task automatic count_to_done(output int cycles);
    cycles = 0;
    while (!cal_done && cycles < 60) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  // Move the pins to a new weight one bit at a time, 0.3 ns apart, with the
  // clock stopped: the code must follow without a clock edge
  task automatic step_weight(logic [7:0] target);
    for (int b = 0; b < 8; b++) begin
      weight[b] = target[b];
      #0.3;
    end
    #1;
    if ({sgn, mag} != target) begin
      failures++;
      $display("FAIL weight %b reads %b %b with the clock stopped", target, sgn, mag);
    end
    if ({trim_sign, trim_mag} != (target[7] ? trim_neg : trim_pos)) begin
      failures++;
      $display("FAIL weight %b selects trim %b %b", target, trim_sign, trim_mag);
    end
    changes++;
  endtask

  int cycles;
  logic [7:0] codes[$] = '{8'hff, 8'h40, 8'ha0, 8'ha1, 8'h7f, 8'h7e, 8'h00, 8'h7f, 8'h00, 8'hff,
                           8'h01, 8'h81, 8'h55, 8'haa, 8'h3f, 8'h40, 8'hbf, 8'h40};

  initial begin
    // Tied reset: RST_N high, BIAS_OK low then high before the clock starts
    #1 bias_ok = 1'b0;
    #3000 bias_ok = 1'b1;
    #4000 clk_on = 1'b1;
    count_to_done(cycles);
    if (cycles != CAL_CYCLES) begin
      failures++;
      $display("FAIL tied reset took %0d cycles", cycles);
    end

    // Trims found at +127 and -127, then weight changes without a clock
    weight = 8'h7f;
    #1 trim_pos = {trim_sign, trim_mag};
    weight = 8'hff;
    #1 trim_neg = {trim_sign, trim_mag};
    @(negedge clk) clk_on = 1'b0;
    foreach (codes[k]) step_weight(codes[k]);
    #1000 clk_on = 1'b1;

    // Reset pulsed again after 10 cycles: the search starts over
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    count_to_done(cycles);
    if (cycles != CAL_CYCLES) begin
      failures++;
      $display("FAIL restart took %0d cycles", cycles);
    end

    $display("weight changes = %0d", changes);
    $display("weight failures = %0d", failures);
    $finish;
  end

endmodule
