`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    input  logic       recal,
    input  logic [1:0] period,
    output logic [7:0] trim,
    output logic       cal,
    output logic       latch_clk,
    output logic       done
);

  logic        arm_n;
  logic [1:0]  sync;
  logic        run_n;
  logic        phase;
  logic [2:0]  index;
  logic [2:0]  recal_sync;
  logic        recal_edge;
  logic [15:0] count;
  logic        tick;
  logic        held;
  logic        request;
  logic        restart;

  // reset release synchroniser
  assign arm_n = en & ready;

  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // recal: two synchronising flip-flops and the edge register, preset while the logic is
  // in reset, so that a level already high at the release is not taken as an edge
  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) recal_sync <= 3'b111;
    else        recal_sync <= {recal_sync[1:0], recal};
  end

  assign recal_edge = recal_sync[1] & ~recal_sync[2];

  // recalibration period: clk cycles counted from the release, a request every 2^10, 2^13
  // or 2^16 of them; 00 is off
  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) count <= 16'd0;
    else        count <= count + 16'd1;
  end

  always_comb begin
    case (period)
      2'b01:   tick = &count[9:0];
      2'b10:   tick = &count[12:0];
      2'b11:   tick = &count;
      default: tick = 1'b0;
    endcase
  end

  // a request that arrives while done is low is held until the search ends, then served once;
  // the restart edge drops done and starts the full search with the bias left on
  assign request = recal_edge | tick;
  assign restart = done & (request | held);

  always_ff @(posedge clk or negedge arm_n) begin
    if (!arm_n) held <= 1'b0;
    else        held <= (held | request) & ~restart;
  end

  // search, two cycles per bit
  // phase is high during the second cycle of a bit, whose closing edge registers cmp. The reset
  // presets it, so bit 7 is decided in the first cycle after the release, because its trial code
  // is held through the reset and out settles there while the bias starts. A restart sets that
  // code on its own edge, so phase starts low there and bit 7 keeps both cycles.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase <= 1'b1;
      index <= 3'd7;
      trim  <= 8'b1000_0000;
      cal   <= 1'b1;
    end else if (restart) begin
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

  // done waits one cycle for out to settle on the real input, and falls on a restart
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) done <= 1'b0;
    else        done <= ~cal & ~restart;
  end

  // latch clock from a falling-edge register, so it never glitches; it is high
  // from the falling edge before each deciding edge to the falling edge after it
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) latch_clk <= 1'b0;
    else        latch_clk <= phase & cal;
  end

endmodule
