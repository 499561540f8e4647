// March C- controller around the timed model

`timescale 1ns/1ps

module bist_tb;

  localparam int CASE_CYCLES = 400;
  localparam int HELD_CYCLES = 8;
  localparam int SIMULATION_CYCLES = 40000;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  first_address = 4'd0;
  logic [3:0]  last_address = 4'd15;
  logic        system_cen = 1'b1;
  logic        system_wen = 1'b1;
  logic [3:0]  system_address = 4'd0;
  logic [15:0] system_data = 16'h0000;

  logic        busy, done, pass;
  logic [3:0]  failing_address;
  logic        macro_cen, macro_wen;
  logic [3:0]  macro_address;
  logic [15:0] macro_data;
  logic [15:0] macro_q;

  sram_bist controller (.*);

  sram16x16_model dut (
    .CLK(clock), .CEN(macro_cen), .WEN(macro_wen), .A(macro_address),
    .D(macro_data), .Q(macro_q), .PD(1'b0)
  );

  // 100 MHz clock
  always #5 clock = ~clock;

  // stop a run that hangs
  initial begin
    repeat (SIMULATION_CYCLES) @(posedge clock);
    $display("bist: error: simulation did not finish within %0d cycles", SIMULATION_CYCLES);
    $fatal(1);
  end

  // system traffic, launched on the falling edge like the controller's
  bit system_busy = 0;
  int seed = 20261224;

  always @(negedge clock) begin
    system_cen <= system_busy ? $random(seed) : 1'b1;
    system_wen <= $random(seed);
    system_address <= $random(seed);
    system_data <= $random(seed);
  end

  // fault placed in the model's array
  typedef enum {NONE, STUCK0, STUCK1, RISE_BLOCKED, FALL_BLOCKED,
                COUPLE_RISE_FORCE0, COUPLE_RISE_FORCE1, COUPLE_RISE_FLIP,
                COUPLE_FALL_FORCE0, COUPLE_FALL_FORCE1, COUPLE_FALL_FLIP, UNKNOWN_CELL,
                NOT_A_FAULT} fault_kind;
  fault_kind fault = NONE;
  int cell_word, cell_bit, other_word, other_bit;
  bit other_used;
  logic [15:0] previous [0:15];

  function automatic fault_kind fault_named(input string name);
    if (name == "none") return NONE;
    if (name == "stuck0") return STUCK0;
    if (name == "stuck1") return STUCK1;
    if (name == "rise_blocked") return RISE_BLOCKED;
    if (name == "fall_blocked") return FALL_BLOCKED;
    if (name == "couple_rise_force0") return COUPLE_RISE_FORCE0;
    if (name == "couple_rise_force1") return COUPLE_RISE_FORCE1;
    if (name == "couple_rise_flip") return COUPLE_RISE_FLIP;
    if (name == "couple_fall_force0") return COUPLE_FALL_FORCE0;
    if (name == "couple_fall_force1") return COUPLE_FALL_FORCE1;
    if (name == "couple_fall_flip") return COUPLE_FALL_FLIP;
    if (name == "unknown") return UNKNOWN_CELL;
    return NOT_A_FAULT;
  endfunction

  function automatic bit rose(input int word, input int bit_index);
    return previous[word][bit_index] === 1'b0 && dut.mem[word][bit_index] === 1'b1;
  endfunction

  function automatic bit fell(input int word, input int bit_index);
    return previous[word][bit_index] === 1'b1 && dut.mem[word][bit_index] === 1'b0;
  endfunction

  task automatic remember_array();
    for (int word = 0; word < 16; word++)
      previous[word] = dut.mem[word];
  endtask

  // Apply the fault after every write, which the model stores before CLK falls.
  task automatic apply_fault();
    case (fault)
      STUCK0, STUCK1: begin
        dut.mem[cell_word][cell_bit] = (fault == STUCK1);
        if (other_used)
          dut.mem[other_word][other_bit] = (fault == STUCK1);
      end
      UNKNOWN_CELL: begin
        dut.mem[cell_word][cell_bit] = 1'bx;
        if (other_used)
          dut.mem[other_word][other_bit] = 1'bx;
      end
      RISE_BLOCKED:
        if (rose(cell_word, cell_bit))
          dut.mem[cell_word][cell_bit] = 1'b0;
      FALL_BLOCKED:
        if (fell(cell_word, cell_bit))
          dut.mem[cell_word][cell_bit] = 1'b1;
      COUPLE_RISE_FORCE0:
        if (rose(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = 1'b0;
      COUPLE_RISE_FORCE1:
        if (rose(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = 1'b1;
      COUPLE_RISE_FLIP:
        if (rose(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = ~dut.mem[other_word][other_bit];
      COUPLE_FALL_FORCE0:
        if (fell(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = 1'b0;
      COUPLE_FALL_FORCE1:
        if (fell(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = 1'b1;
      COUPLE_FALL_FLIP:
        if (fell(cell_word, cell_bit))
          dut.mem[other_word][other_bit] = ~dut.mem[other_word][other_bit];
      default: ;
    endcase
    remember_array();
  endtask

  always @(negedge clock) begin
    #0.5;
    apply_fault();
  end

  // case file parsing
  task automatic parse_number(input string text, output int value, output bit ok);
    int count;
    count = $sscanf(text, "%d", value);
    ok = count == 1 && value >= 0 && value <= 15 && text.len() <= 2;
  endtask

  task automatic parse_cell(input string text, output int word, output int bit_index, output bit ok);
    int count;
    count = $sscanf(text, "%d.%d", word, bit_index);
    ok = count == 2 && word >= 0 && word <= 15 && bit_index >= 0 && bit_index <= 15;
  endtask

  function automatic bit is_coupling(input fault_kind kind);
    return kind >= COUPLE_RISE_FORCE0 && kind <= COUPLE_FALL_FLIP;
  endfunction

  task automatic cannot_run(input string why);
    $display("bist: error: %s", why);
    $fatal(1);
  endtask

  // run one case
  int failures = 0;
  int listed_misses = 0;
  int cases = 0;

  task automatic run_case(input string kind, input string name, input int first, input int last,
                          input string system, input fault_kind case_fault, input string fault_name,
                          input bit expect_pass, input int expect_address);
    int cycles, word;
    bit finished, correct, missed, mux_ok, array_ok, held_ok;
    logic [15:0] stored;
    string result, expected;

    cases++;
    fault = NONE;
    remember_array();

    // hold start high through a reset, which must begin no run
    held_ok = 1;
    if (kind == "held") begin
      @(negedge clock);
      start <= 1'b1;
      reset_n <= 1'b0;
      repeat (2) @(negedge clock);
      reset_n <= 1'b1;
      repeat (HELD_CYCLES) begin
        @(posedge clock);
        #0.1;
        if (busy !== 1'b0 || done !== 1'b0)
          held_ok = 0;
      end
      @(negedge clock);
      start <= 1'b0;
    end

    // set the range and the system traffic
    @(negedge clock);
    first_address <= first;
    last_address <= last;
    system_busy = (system == "busy");
    repeat (3) @(negedge clock);
    fault = case_fault;
    remember_array();

    // pulse start for one cycle
    start <= 1'b1;
    @(negedge clock);
    start <= 1'b0;

    // wait for done
    cycles = 0;
    finished = 0;
    while (cycles < CASE_CYCLES && !finished) begin
      @(posedge clock);
      cycles++;
      #0.1 finished = (done === 1'b1) && (busy === 1'b0);
    end

    // the system must reach the macro again
    mux_ok = 1;
    repeat (4) begin
      @(negedge clock);
      #1;
      if ({macro_cen, macro_wen, macro_address, macro_data} !==
          {system_cen, system_wen, system_address, system_data})
        mux_ok = 0;
    end

    // no word in the range may hold X from a timing check in the model
    // The cells that an unknown fault holds at X are left out.
    array_ok = 1;
    for (int offset = 0; offset <= ((last - first) & 15); offset++) begin
      word = (first + offset) & 15;
      stored = dut.mem[word];
      if (case_fault == UNKNOWN_CELL && word == cell_word)
        stored[cell_bit] = 1'b0;
      if (case_fault == UNKNOWN_CELL && other_used && word == other_word)
        stored[other_bit] = 1'b0;
      if ($isunknown(stored))
        array_ok = 0;
    end

    // judge the result
    if (expect_pass)
      expected = "pass";
    else
      expected = $sformatf("fail at %0d", expect_address);
    if (!finished)
      result = $sformatf("no done within %0d cycles", CASE_CYCLES);
    else if ($isunknown(pass) || $isunknown(failing_address))
      result = $sformatf("unknown (pass %b, address %b)", pass, failing_address);
    else if (pass)
      result = "pass";
    else
      result = $sformatf("fail at %0d", failing_address);
    correct = finished && mux_ok && array_ok && held_ok && result == expected;
    missed = kind == "miss" && finished && mux_ok && array_ok && result == "pass";

    if (correct && kind == "miss")
      $display("bist: case %0d %s (%0d-%0d, %s, %s): %s in %0d cycles, caught though listed as a miss",
               cases, name, first, last, system, fault_name, result, cycles);
    else if (correct)
      $display("bist: case %0d %s (%0d-%0d, %s, %s): %s in %0d cycles, as expected",
               cases, name, first, last, system, fault_name, result, cycles);
    else if (missed) begin
      listed_misses++;
      $display("bist: case %0d %s (%0d-%0d, %s, %s): %s, listed miss (a complete test gives %s)",
               cases, name, first, last, system, fault_name, result, expected);
    end else begin
      failures++;
      if (!mux_ok)
        result = {result, ", system inputs do not reach the macro afterwards"};
      if (!array_ok)
        result = {result, ", the model marked the array unknown"};
      if (!held_ok)
        result = {result, ", start held through reset began a run"};
      $display("bist: case %0d %s (%0d-%0d, %s, %s): %s, expected %s, FAILURE",
               cases, name, first, last, system, fault_name, result, expected);
    end

    // recover from a hung run
    if (!finished) begin
      reset_n <= 1'b0;
      repeat (2) @(negedge clock);
      reset_n <= 1'b1;
      repeat (3) @(negedge clock);
    end

    fault = NONE;
    system_busy = 0;
  endtask

  initial begin
    string path, line, kind, name, first_text, last_text, system, fault_text,
           cell_text, other_text, verdict, address_text, extra;
    int file, line_number, fields, first, last, expect_address, comment;
    bit expect_pass, first_ok, last_ok, cell_ok, address_ok;
    fault_kind kind_of_fault;

    if (!$value$plusargs("cases=%s", path))
      cannot_run("no +cases=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      cannot_run($sformatf("cannot open %s", path));
    $display("bist: cases from %s", path);

    // leave reset after a few idle cycles
    repeat (3) @(negedge clock);
    reset_n <= 1'b1;
    repeat (3) @(negedge clock);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;

      // drop comments and blank lines
      comment = -1;
      for (int i = 0; i < line.len(); i++)
        if (comment < 0 && line[i] == "#")
          comment = i;
      if (comment >= 0)
        line = line.substr(0, comment - 1);
      fields = $sscanf(line, "%s %s %s %s %s %s %s %s %s %s %s", kind, name, first_text,
                       last_text, system, fault_text, cell_text, other_text, verdict,
                       address_text, extra);
      if (fields <= 0)
        continue;

      // check every field
      if (fields != 10)
        cannot_run($sformatf("%s line %0d: %0d fields, expected 10", path, line_number, fields));
      if (kind != "case" && kind != "miss" && kind != "held")
        cannot_run($sformatf("%s line %0d: kind %s", path, line_number, kind));
      parse_number(first_text, first, first_ok);
      parse_number(last_text, last, last_ok);
      if (!first_ok || !last_ok)
        cannot_run($sformatf("%s line %0d: address range %s %s", path, line_number,
                             first_text, last_text));
      if (system != "idle" && system != "busy")
        cannot_run($sformatf("%s line %0d: system %s", path, line_number, system));
      kind_of_fault = fault_named(fault_text);
      if (kind_of_fault == NOT_A_FAULT)
        cannot_run($sformatf("%s line %0d: fault %s", path, line_number, fault_text));
      other_used = 0;
      if (kind_of_fault == NONE) begin
        if (cell_text != "-" || other_text != "-")
          cannot_run($sformatf("%s line %0d: cells given without a fault", path, line_number));
      end else begin
        parse_cell(cell_text, cell_word, cell_bit, cell_ok);
        if (!cell_ok)
          cannot_run($sformatf("%s line %0d: cell %s", path, line_number, cell_text));
        if (other_text != "-") begin
          parse_cell(other_text, other_word, other_bit, cell_ok);
          if (!cell_ok)
            cannot_run($sformatf("%s line %0d: cell %s", path, line_number, other_text));
          other_used = 1;
        end
        if (is_coupling(kind_of_fault) && !other_used)
          cannot_run($sformatf("%s line %0d: coupling fault without a victim", path, line_number));
        if (other_used && (kind_of_fault == RISE_BLOCKED || kind_of_fault == FALL_BLOCKED))
          cannot_run($sformatf("%s line %0d: second cell for %s", path, line_number, fault_text));
      end
      parse_number(address_text, expect_address, address_ok);
      if (verdict == "pass" && address_text == "-")
        expect_pass = 1;
      else if (verdict == "fail" && address_ok)
        expect_pass = 0;
      else
        cannot_run($sformatf("%s line %0d: verdict %s %s", path, line_number, verdict,
                             address_text));

      run_case(kind, name, first, last, system, kind_of_fault, fault_text, expect_pass,
               expect_address);
    end
    $fclose(file);

    if (cases == 0)
      cannot_run($sformatf("no cases in %s", path));
    $display("cases = %0d", cases);
    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
