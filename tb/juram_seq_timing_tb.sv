// JURAM sequencer timing bench
`timescale 1ns/1ps

module juram_seq_timing_tb;

  localparam realtime PERIOD = 2.5;
  localparam logic [3:0] WORD = 4'd9;
  localparam logic [15:0] DATA = 16'hC3A5;

  // sequencer
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        sleep = 1'b0;
  logic        ready, slp, pc_b, wl_en, we, se;
  logic [3:0]  a;
  logic [15:0] d;

  juram_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // present a request on a falling edge while ready is high, so the next rising edge takes it
  task automatic request(input bit write, input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    while (ready !== 1'b1)
      @(negedge clk);
    req = 1'b1;
    wr = write;
    addr = word;
    din = data;
    @(negedge clk);
    if (ready !== 1'b0) begin
      $display("the %s request was not taken", write ? "write" : "read");
      $fatal(1);
    end
    $display("%t  %s of word %0d taken", $realtime - PERIOD / 2, write ? "write" : "read", word);
    req = 1'b0;
    wr = 1'b0;
  endtask

  string dump;

  initial begin
    $timeformat(-9, 2, " ns", 10);
    if (!$value$plusargs("vcd=%s", dump)) begin
      $display("give the dump file as +vcd=FILE");
      $fatal(1);
    end
    $dumpfile(dump);
    $dumpvars(1, juram_seq_timing_tb);

    // release reset between clock edges
    #3.1;
    rst_n = 1'b1;

    request(1'b1, WORD, DATA);
    request(1'b0, WORD, '0);

    // let the read finish
    #(5 * PERIOD);
    $display("%t  done", $realtime);
    $finish;
  end

  initial begin
    #200;
    $display("the bench did not finish");
    $fatal(1);
  end

endmodule
