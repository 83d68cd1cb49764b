// Testbench of the trim register.
`timescale 1ns / 1ps

module kisal_trim_tb;

  localparam logic [4:0] MidCode = 5'b10000;
  localparam int Period = 100;  // ns, 10 MHz
  localparam int TimeoutPeriods = 2000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       sdi   = 1'b0;
  logic       load  = 1'b0;
  logic [4:0] trim;

  int checks   = 0;
  int failures = 0;

  logic [4:0] held;  // what trim must show
  logic [4:0] sent;

  kisal_trim dut (
    .clk  (clk),
    .rst_n(rst_n),
    .sdi  (sdi),
    .load (load),
    .trim (trim)
  );

  always #(Period / 2) clk = ~clk;

  // WATCHDOG
  // A bench that hangs must print no figure, so it stops with an error instead.
  initial begin
    #(TimeoutPeriods * Period);
    $display("kisal_trim_tb: no end after %0d clock periods", TimeoutPeriods);
    $fatal(1);
  end

  // HELPERS
  task automatic check(input logic [4:0] expected, input string what);
    checks++;
    if (trim !== expected) begin
      failures++;
      $display("FAIL at %0t, %s: trim = %b, expected %b", $time, what, trim, expected);
    end
  endtask

  // Inputs change 1 ns after the rising edge, well clear of the next one.
  task automatic clock_edge(input logic data, input logic strobe);
    sdi  = data;
    load = strobe;
    @(posedge clk);
    #1;
  endtask

  function automatic logic [4:0] reversed(input logic [4:0] code);
    for (int bit_index = 0; bit_index < 5; bit_index++) reversed[bit_index] = code[4 - bit_index];
  endfunction

  // SEQUENCE
  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset, with clock edges that try to shift and load
    // The reset falls after time zero, because an initial value gives the register no edge.
    #1;
    rst_n = 1'b0;
    #(Period / 10);
    check(MidCode, "reset before any clock edge");
    for (int edge_count = 0; edge_count < 3; edge_count++) begin
      clock_edge(1'b1, 1'b1);
      check(MidCode, "held in reset while shifting and loading");
    end

    // load straight after reset shows the shift register's own reset code
    @(negedge clk);
    rst_n = 1'b1;
    clock_edge(1'b0, 1'b1);
    check(MidCode, "load of the shift register's reset code");
    held = MidCode;

    // every code, MSB first (the documented order) and then LSB first
    for (int msb_first = 1; msb_first >= 0; msb_first--) begin
      for (int code = 0; code < 32; code++) begin
        sent = 5'(code);
        for (int step = 0; step < 5; step++) begin
          clock_edge(msb_first ? sent[4 - step] : sent[step], 1'b0);
          check(held, "trim moved while shifting");
        end

        // The data bit on the load edge is the opposite of the last one, so a
        // register that loads after shifting once more is seen.
        clock_edge(msb_first ? ~sent[0] : ~sent[4], 1'b1);
        held = msb_first ? sent : reversed(sent);
        check(held, msb_first ? "load after MSB first" : "load after LSB first");
      end
    end

    // asynchronous reset between clock edges
    #(Period / 5);
    rst_n = 1'b0;
    #1;
    check(MidCode, "asynchronous reset between clock edges");
    @(negedge clk);
    rst_n = 1'b1;
    clock_edge(1'b1, 1'b1);
    check(MidCode, "load of the shift register after an asynchronous reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
