`timescale 1ns/1ps

module tx_ser32_tb;

  localparam int WORDS = 40;
  localparam real HALF_PERIOD = 3.2;

  logic        clk = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n;
  logic [31:0] word = '0;
  logic [15:0] d16;

  tx_ser32 dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .word_phase (clk_word),
    .word       (word),
    .d16        (d16)
  );

  int checks = 0;
  int errors = 0;

  task automatic fail(input string what);
    errors++;
    $display("FAIL %0.3f ns %s", $realtime, what);
  endtask

  // clocks, clk_word rising with every second clk rise
  always #(HALF_PERIOD) clk = ~clk;
  always @(posedge clk) clk_word <= ~clk_word;

  // word source, a fixed xorshift so the two halves differ
  logic [31:0] words [WORDS];
  logic [31:0] x;
  int          sent = 0;

  initial begin
    x = 32'h1234_5678;
    for (int w = 0; w < WORDS; w++) begin
      x ^= x << 13;
      x ^= x >> 17;
      x ^= x << 5;
      words[w] = x;
    end
  end

  always @(posedge clk_word)
    if (rst_n && sent < WORDS) begin
      word <= words[sent];
      sent <= sent + 1;
    end

  // d16 may change only together with a falling clk edge
  realtime last_fall = -1.0;
  always @(negedge clk) last_fall = $realtime;
  always @(d16)
    if (rst_n && $realtime != last_fall)
      fail($sformatf("d16 moved at %0.3f ns, last falling edge %0.3f ns", $realtime, last_fall));

  // expected halves, low half at the first falling edge of each word
  task automatic expect_half(input logic [15:0] expected, input string what);
    @(negedge clk);
    #0.5;
    checks++;
    if ($isunknown(d16))
      fail($sformatf("%s: d16 unknown (%b)", what, d16));
    else if (d16 !== expected)
      fail($sformatf("%s: d16 %h, expected %h", what, d16, expected));

    // still held half a clock later, just after the rising edge
    @(posedge clk);
    #0.1;
    checks++;
    if (d16 !== expected)
      fail($sformatf("%s: d16 %h after the rising edge, expected %h", what, d16, expected));
  endtask

  initial begin
    // reset from the start, released away from the edges
    rst_n = 1'b0;
    #0.1;
    checks++;
    if (d16 !== 16'h0000)
      fail($sformatf("d16 %b in reset", d16));
    #(5.0 * 2 * HALF_PERIOD + 1.0);
    checks++;
    if (d16 !== 16'h0000)
      fail($sformatf("d16 %b in reset with clocks running", d16));
    rst_n = 1'b1;

    // first word at the next word-clock rising edge
    @(posedge clk_word);
    for (int w = 0; w < WORDS; w++) begin
      expect_half(words[w][15:0], $sformatf("word %0d low", w));
      expect_half(words[w][31:16], $sformatf("word %0d high", w));
    end

    // asynchronous reset in mid cycle
    #1.3;
    rst_n = 1'b0;
    #0.01;
    checks++;
    if (d16 !== 16'h0000)
      fail($sformatf("d16 %b right after reset assert", d16));
    repeat (4) @(negedge clk);
    #0.5;
    checks++;
    if (d16 !== 16'h0000)
      fail($sformatf("d16 %b held in reset", d16));

    if (errors == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d of %0d checks", errors, checks);
    $finish;
  end

endmodule
