// Self-checking bench of the sinc3 decimator against the model's words.
`timescale 1ns / 1ps

module sinc3_bench;

  localparam int LEAST_WORDS = 1000;  // a shorter stimulus is itself a failure
  localparam int REPORTED = 10;       // mismatches printed in full

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs = 1'b0;
  logic signed [24:0] data;
  logic valid;

  logic [24:0] expected [$];
  int compared = 0;
  int failures = 0;

  sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

  always #500 clk = ~clk;

  // CHECK
  always @(negedge clk) begin
    if (rst_n && valid) begin
      if (compared >= expected.size()) begin
        failures++;
        if (failures <= REPORTED) $display("word %0d: not in the model's words", compared);
      end else if (data !== expected[compared]) begin
        failures++;
        if (failures <= REPORTED)
          $display("word %0d: %0d against %0d", compared, data, $signed(expected[compared]));
      end
      compared++;
    end
  end

  // STIMULUS
  initial begin
    string folder;
    int words_file, bits_file, code, level;
    logic [24:0] word;

    if (!$value$plusargs("folder=%s", folder)) $fatal(1, "no +folder= given");
    words_file = $fopen({folder, "/words.txt"}, "r");
    bits_file = $fopen({folder, "/bits.txt"}, "r");
    if (words_file == 0 || bits_file == 0) $fatal(1, "cannot open %s/words.txt or bits.txt", folder);

    while (!$feof(words_file)) begin
      code = $fscanf(words_file, " %h ", word);
      if (code == 1) expected.push_back(word);
      else if (!$feof(words_file)) $fatal(1, "words.txt: unreadable line after word %0d", expected.size());
    end

    // Reset is released between edges, so the first rising edge after it takes sample 0.
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while (!$feof(bits_file)) begin
      code = $fscanf(bits_file, " %d ", level);
      if (code != 1) begin
        if ($feof(bits_file)) break;
        $fatal(1, "bits.txt: unreadable line after a valid one");
      end
      if (level != 0 && level != 1) $fatal(1, "bits.txt: BS level %0d", level);
      bs = level[0];
      @(negedge clk);
    end
    @(negedge clk);

    // RESULT
    if (compared < expected.size()) failures += expected.size() - compared;
    if (expected.size() < LEAST_WORDS) failures += LEAST_WORDS - expected.size();
    $display("words = %0d", compared);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
