// March C- self-test for sram16x16

`timescale 1ns/1ps

module sram_bist (
  input  logic        clock,
  input  logic        reset_n,

  // tester
  input  logic        start,
  input  logic [3:0]  first_address,
  input  logic [3:0]  last_address,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [3:0]  failing_address,

  // system side of the multiplexer
  input  logic        system_cen,
  input  logic        system_wen,
  input  logic [3:0]  system_address,
  input  logic [15:0] system_data,

  // macro pins
  output logic        macro_cen,
  output logic        macro_wen,
  output logic [3:0]  macro_address,
  output logic [15:0] macro_data,
  input  logic [15:0] macro_q
);

  // March elements in test order
  // w0 and the closing r0 run upwards. The last two steps only drain the
  // read pipeline and report.
  localparam logic [2:0] ELEMENT_W0         = 3'd0;
  localparam logic [2:0] ELEMENT_UP_R0_W1   = 3'd1;
  localparam logic [2:0] ELEMENT_UP_R1_W0   = 3'd2;
  localparam logic [2:0] ELEMENT_DOWN_R0_W1 = 3'd3;
  localparam logic [2:0] ELEMENT_DOWN_R1_W0 = 3'd4;
  localparam logic [2:0] ELEMENT_R0         = 3'd5;
  localparam logic [2:0] ELEMENT_DRAIN      = 3'd6;
  localparam logic [2:0] ELEMENT_REPORT     = 3'd7;

  localparam logic [15:0] ZEROS = 16'h0000;
  localparam logic [15:0] ONES  = 16'hFFFF;

  logic       reset_stage_n;
  logic       reset_internal_n;

  logic       running;
  logic       start_previous;
  logic [2:0] element;
  logic       write_phase;
  logic [3:0] address;
  logic [3:0] range_first;
  logic [3:0] range_last;

  logic       operation_valid;
  logic       operation_write;
  logic       write_value;
  logic       two_operations;
  logic       descending;
  logic       next_descending;
  logic       at_end;

  logic       check_valid;
  logic [2:0] check_element;
  logic [3:0] check_address;
  logic [15:0] expected;
  logic       read_error;
  logic       failed;

  logic        macro_select;
  logic        test_cen;
  logic        test_wen;
  logic [3:0]  test_address;
  logic [15:0] test_data;

  // synchronise the release of reset
  // Reset takes every register at once, but its release reaches them through
  // two flip-flops, so that a tester edge near CLK cannot split the state.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      reset_stage_n <= 1'b0;
      reset_internal_n <= 1'b0;
    end else begin
      reset_stage_n <= 1'b1;
      reset_internal_n <= reset_stage_n;
    end
  end

  // decode the current operation
  always_comb begin
    two_operations = (element >= ELEMENT_UP_R0_W1) && (element <= ELEMENT_DOWN_R1_W0);
    descending = (element == ELEMENT_DOWN_R0_W1) || (element == ELEMENT_DOWN_R1_W0);
    next_descending = (element == ELEMENT_UP_R1_W0) || (element == ELEMENT_DOWN_R0_W1);
    operation_valid = running && (element <= ELEMENT_R0);
    operation_write = (element == ELEMENT_W0) || (two_operations && write_phase);
    write_value = (element == ELEMENT_UP_R0_W1) || (element == ELEMENT_DOWN_R0_W1);
    at_end = descending ? (address == range_first) : (address == range_last);
  end

  // remember start for its edge
  // Reset by reset_n itself to 1, so that start counts as high while reset is
  // asserted and a start held through reset begins no run. The sequencer reads it
  // only after the synchronised release two edges later, so its own release needs
  // no synchroniser.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)
      start_previous <= 1'b1;
    else
      start_previous <= start;
  end

  // sequence the elements
  always_ff @(posedge clock or negedge reset_internal_n) begin
    if (!reset_internal_n) begin
      running <= 1'b0;
      element <= ELEMENT_W0;
      write_phase <= 1'b0;
      address <= 4'd0;
      range_first <= 4'd0;
      range_last <= 4'd0;
    end else begin
      if (!running) begin
        if (start && !start_previous) begin
          running <= 1'b1;
          element <= ELEMENT_W0;
          write_phase <= 1'b0;
          address <= first_address;
          range_first <= first_address;
          range_last <= last_address;
        end
      end else if (element >= ELEMENT_DRAIN) begin
        element <= element + 3'd1;
        if (element == ELEMENT_REPORT)
          running <= 1'b0;
      end else if (two_operations && !write_phase) begin
        write_phase <= 1'b1;
      end else begin
        write_phase <= 1'b0;
        if (!at_end)
          address <= descending ? address - 4'd1 : address + 4'd1;
        else begin
          element <= element + 3'd1;
          address <= next_descending ? range_last : range_first;
        end
      end
    end
  end

  // hold each read until its data is sampled
  // A read launched in cycle k reaches the macro at edge k+1 and its Q is
  // sampled at edge k+2, so the element and address travel one stage behind.
  always_ff @(posedge clock or negedge reset_internal_n) begin
    if (!reset_internal_n) begin
      check_valid <= 1'b0;
      check_element <= ELEMENT_W0;
      check_address <= 4'd0;
    end else begin
      check_valid <= operation_valid && !operation_write;
      check_element <= element;
      check_address <= address;
    end
  end

  // compare read data
  // The match is tested in an if with an else, so that a Q bit that is X or Z in
  // simulation takes the else branch and counts as a failure instead of making
  // pass unknown.
  always_comb begin
    case (check_element)
      ELEMENT_UP_R0_W1:   expected = ZEROS;
      ELEMENT_UP_R1_W0:   expected = ONES;
      ELEMENT_DOWN_R0_W1: expected = ZEROS;
      ELEMENT_DOWN_R1_W0: expected = ONES;
      ELEMENT_R0:         expected = ZEROS;
      default:            expected = ZEROS;
    endcase
    if (macro_q == expected)
      read_error = 1'b0;
    else
      read_error = 1'b1;
  end

  // report
  always_ff @(posedge clock or negedge reset_internal_n) begin
    if (!reset_internal_n) begin
      failed <= 1'b0;
      failing_address <= 4'd0;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!running) begin
      if (start && !start_previous) begin
        failed <= 1'b0;
        failing_address <= 4'd0;
        done <= 1'b0;
        pass <= 1'b0;
      end
    end else begin
      failed <= failed || (check_valid && read_error);
      if (check_valid && read_error && !failed)
        failing_address <= check_address;
      if (element == ELEMENT_REPORT) begin
        done <= 1'b1;
        pass <= !failed;
      end
    end
  end

  assign busy = running;

  // launch macro inputs on the falling edge
  // The macro latches its inputs at the rising edge and needs them from 1 ns
  // before it until CLK falls, so each side gets half a cycle.
  always_ff @(negedge clock or negedge reset_internal_n) begin
    if (!reset_internal_n) begin
      macro_select <= 1'b0;
      test_cen <= 1'b1;
      test_wen <= 1'b1;
      test_address <= 4'd0;
      test_data <= ZEROS;
    end else begin
      macro_select <= running;
      test_cen <= !operation_valid;
      test_wen <= !operation_write;
      test_address <= address;
      test_data <= write_value ? ONES : ZEROS;
    end
  end

  // multiplex the macro inputs
  assign macro_cen     = macro_select ? test_cen     : system_cen;
  assign macro_wen     = macro_select ? test_wen     : system_wen;
  assign macro_address = macro_select ? test_address : system_address;
  assign macro_data    = macro_select ? test_data    : system_data;

endmodule
