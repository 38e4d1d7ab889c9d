`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    output logic [7:0] trim,
    output logic       cal,
    output logic       latch_clk,
    output logic       done
);

  logic       arm_n;
  logic [1:0] sync;
  logic       run_n;
  logic       phase;
  logic [2:0] index;

  // reset release synchroniser
  assign arm_n = en & ready;

  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // search, two cycles per bit
  // phase is high during the second cycle of a bit, whose closing edge registers cmp
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase <= 1'b0;
      index <= 3'd7;
      trim  <= 8'b1000_0000;
      cal   <= 1'b1;
    end else if (cal) begin
      phase <= ~phase;
      if (phase) begin
        for (int i = 0; i < 8; i++) begin
          if (int'(index) == i) trim[i] <= cmp;
          if (int'(index) == i + 1) trim[i] <= 1'b1;
        end
        index <= index - 3'd1;
        if (index == 3'd0) cal <= 1'b0;
      end
    end
  end

  // done waits one cycle for out to settle on the real input
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) done <= 1'b0;
    else        done <= ~cal;
  end

  // latch clock from a falling-edge register, so it never glitches; it is high
  // from the falling edge before each deciding edge to the falling edge after it
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) latch_clk <= 1'b0;
    else        latch_clk <= phase & cal;
  end

endmodule
