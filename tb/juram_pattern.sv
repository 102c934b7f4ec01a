// JURAM pattern run
`timescale 1ps/1ps

// ngspice maps the ports bit by bit in declaration order, highest bit first. The outputs take
// two vectors, since the Icarus bridge of ngspice handles at most 32 bits a port.
module juram_pattern #(
  parameter string RUN = "full",
  parameter int    WORDS = 16,             // 16 or 64
  parameter int    AW = $clog2(WORDS)
) (
  input  wire [17:0]    pins,    // clk, rst_n, q[15:0]
  output wire [20+AW:0] drive,   // slp inverted, pc_b, wl_en, we, se, a[AW-1:0], d[15:0]
  output wire [13:0]    status   // good[10:0], done, chk, mark
);

  wire        clk = pins[17];
  wire        rst_n = pins[16];
  wire [15:0] q = pins[15:0];

  logic        req = 1'b0;
  logic        wr = 1'b0;
  logic [AW-1:0] addr = '0;
  logic [15:0] din = '0;
  logic        sleep = 1'b0;
  logic        ready, slp, pc_b, wl_en, we, se;
  logic [AW-1:0] a;
  logic [15:0] d;

  juram_seq #(.ADDR_WIDTH(AW)) sequencer (.*);

  logic [10:0] good = '0;
  logic       done = 1'b0;
  logic       chk = 1'b0;
  logic       mark = 1'b0;

  // d_cosim starts every output at 0 in the operating point. slp leaves inverted, so that the
  // operating point finds the macro asleep, as the sequencer's reset holds it.
  assign drive = {~slp, pc_b, wl_en, we, se, a, d};
  assign status = {good, done, chk, mark};

  // planned operations; a read holds its expected data
  localparam int MAX_OPS = 8 * WORDS;

  bit          op_write[MAX_OPS];
  logic [AW-1:0] op_addr[MAX_OPS];
  logic [15:0] op_data[MAX_OPS];
  bit          op_check[MAX_OPS];
  bit          op_mark[MAX_OPS];
  int          op_count = 0;

  // The wake and sleep runs mark the reads after a wake-up, from the edge that raises ready to
  // the end of the run. The sleep run also sleeps before one planned operation.
  bit          wake_mark = 1'b0;
  bit          wake_armed = 1'b0;
  bit          wake_q_check = 1'b0;
  int          sleep_before = -1;

  logic [15:0] contents[WORDS];
  logic [15:0] last_read = 'x;
  int          checks_left[WORDS];
  logic [15:0] last_write = '0;

  task automatic plan_write(input int word, input logic [15:0] data, input bit timed = 1'b0);
    if (op_count == MAX_OPS)
      $fatal(1, "pattern: more than %0d operations planned", MAX_OPS);
    op_write[op_count] = 1'b1;
    op_addr[op_count] = word;
    op_data[op_count] = data;
    op_check[op_count] = 1'b0;
    op_mark[op_count] = timed;
    op_count++;
    contents[word] = data;
  endtask

  task automatic plan_read(input int word, input bit check, input bit timed = 1'b0);
    if (op_count == MAX_OPS)
      $fatal(1, "pattern: more than %0d operations planned", MAX_OPS);
    op_write[op_count] = 1'b0;
    op_addr[op_count] = word;
    op_data[op_count] = contents[word];
    op_check[op_count] = check;
    op_mark[op_count] = timed;
    op_count++;
    last_read = contents[word];
  endtask

  // find a word other than the one to skip that holds the data
  // A word with no checked read left goes first: rewriting a word that is still to be
  // checked could repair an earlier write that failed.
  function automatic int holder(input logic [15:0] data, input int skip);
    int found, spare, word;
    found = -1;
    spare = -1;
    for (int step = 1; step < WORDS; step++) begin
      word = (skip + step) % WORDS;
      if (contents[word] === data && checks_left[word] == 0 && spare < 0)
        spare = word;
      if (contents[word] === data && found < 0)
        found = word;
    end
    if (found < 0)
      $fatal(1, "pattern: no word holds %h for the read of word %0d", data, skip);
    return spare >= 0 ? spare : found;
  endfunction

  // read a word after q and the bitlines were driven to the opposite data
  task automatic checked_read(input int word, input logic [15:0] expected, input bit timed = 1'b0);
    if (contents[word] !== expected)
      $fatal(1, "pattern: word %0d is planned to hold %h, not %h", word, contents[word], expected);
    if (last_read !== ~expected)
      plan_read(holder(~expected, word), 1'b0);
    plan_write(holder(~expected, word), ~expected);
    plan_read(word, 1'b1, timed);
    checks_left[word]--;
  endtask

  function automatic logic [15:0] checkerboard(input int word);
    return word % 2 ? 16'hAAAA : 16'h5555;
  endfunction

  // write the checkerboard up, read and invert up, read down
  // Words outside the checked set serve only as holders of the opposite data.
  task automatic march(input logic [WORDS-1:0] checked, input logic [WORDS-1:0] holders);
    for (int word = 0; word < WORDS; word++) begin
      checks_left[word] = checked[word] ? 2 : 0;
      if (checked[word] || holders[word])
        plan_write(word, checkerboard(word));
    end
    for (int word = 0; word < WORDS; word++)
      if (checked[word]) begin
        checked_read(word, checkerboard(word));
        plan_write(word, ~checkerboard(word));
      end
    for (int word = WORDS - 1; word >= 0; word--)
      if (checked[word])
        checked_read(word, ~checkerboard(word));
  endtask

  // Reads and writes alternate over three words, each write flipping its word to the opposite
  // of the data just read. With an odd number of words the pattern repeats every 12 cycles.
  task automatic alternate();
    plan_write(0, 16'h5555);
    plan_write(1, 16'h5555);
    plan_write(2, 16'hAAAA);
    for (int k = 0; k < 7; k++) begin
      plan_read(k % 3, k > 0, k > 0);
      plan_write((k + 1) % 3, ~last_read, k > 0);
    end
    plan_read(1, 1'b0);
  endtask

  // read the checkerboard held through retention, every word and word 0 again
  task automatic read_held();
    foreach (contents[word])
      contents[word] = checkerboard(word);
    for (int word = 0; word < WORDS; word++)
      plan_read(word, 1'b1);
    plan_read(0, 1'b1);
  endtask

  // write two words, sleep and read them back
  task automatic sleep_between();
    plan_write(0, 16'h5555);
    plan_write(WORDS - 1, 16'hAAAA);
    sleep_before = op_count;
    plan_read(0, 1'b1);
    plan_read(WORDS - 1, 1'b1);
    plan_read(0, 1'b1);
  endtask

  // first, middle and last word, with words 1 and 2 as holders of the opposite data
  localparam logic [WORDS-1:0] CORNER_WORDS = (WORDS'(1) << (WORDS - 1)) | (WORDS'(1) << (WORDS / 2 - 1)) | WORDS'(1);

  // plan the run
  initial begin
    foreach (checks_left[word])
      checks_left[word] = 0;
    case (RUN)
      "full":
        march('1, '0);
      "corner":
        march(CORNER_WORDS, 'b110);
      "access": begin
        plan_write(0, 16'h0000);
        plan_write(WORDS - 1, 16'hFFFF);
        checks_left[0] = 1;
        checks_left[WORDS - 1] = 1;
        checked_read(WORDS - 1, 16'hFFFF, 1'b1);
        checked_read(0, 16'h0000, 1'b1);
      end
      "power":
        alternate();
      "wake": begin
        wake_mark = 1'b1;
        wake_armed = 1'b1;
        read_held();
      end
      "sleep": begin
        wake_mark = 1'b1;
        wake_q_check = 1'b1;
        sleep_between();
      end
      default:
        $fatal(1, "pattern: unknown run %s", RUN);
    endcase
    $display("pattern: run %s, %0d operations of 10 ns", RUN, op_count);
  end

  // present the next operation and hold it until taken
  // Reads keep the data of the last write on d, so that d moves only for writes.
  int next_op = 0;
  int taken_op = -1;
  int rises = 0;
  int good_count = 0;
  int checked_bits = 0;

  task automatic present(input int op);
    req <= 1'b1;
    wr <= op_write[op];
    addr <= op_addr[op];
    if (op_write[op]) begin
      din <= op_data[op];
      last_write = op_data[op];
    end else begin
      din <= last_write;
    end
  endtask

  initial begin
    #1;
    present(0);
  end

  // add one checked word to the good bits
  task automatic count_good(input int right);
    good_count += right;
    checked_bits += 16;
    good <= good_count;
  endtask

  // count the good bits 7.5 ns after a checked read is taken
  always @(posedge clk) begin
    if (req && ready) begin
      taken_op = next_op;
      rises = 0;
      chk <= op_check[taken_op];
      if (!wake_mark)
        mark <= op_mark[taken_op];
      next_op++;
      if (next_op < op_count && next_op != sleep_before)
        present(next_op);
      else
        req <= 1'b0;
    end else if (taken_op >= 0 && rises < 4) begin
      rises++;
      if (rises == 3 && op_check[taken_op]) begin
        int right;
        right = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
          if (q[bit_index] === op_data[taken_op][bit_index])
            right++;
        count_good(right);
        $display("pattern: %0t ps, word %0d read %h, expected %h, %0d of 16 bits good", $time,
                 op_addr[taken_op], q, op_data[taken_op], right);
      end
      if (rises == 3 && taken_op == op_count - 1) begin
        done <= 1'b1;
        if (wake_mark)
          mark <= 1'b0;
        $display("pattern: %0t ps, run %s finished, %0d of %0d checked bits good", $time, RUN,
                 good_count, checked_bits);
      end
      if (rises == 4) begin
        chk <= 1'b0;
        if (!wake_mark)
          mark <= 1'b0;
      end
    end
  end

  // sleep for 8 periods once ready is high and the operations before the sleep are taken
  // sleep rises at a rising edge that finds ready high, and the next edge begins the entry.
  // The next operation is presented as sleep falls and waits through the wake-up.
  int sleep_edges = 0;

  always @(posedge clk) begin
    if (next_op == sleep_before && !req) begin
      if (sleep_edges == 0 && ready === 1'b1) begin
        sleep <= 1'b1;
        sleep_edges = 1;
        $display("pattern: %0t ps, sleep raised", $time);
      end else if (sleep_edges > 0 && sleep_edges < 8) begin
        sleep_edges++;
      end else if (sleep_edges == 8) begin
        sleep <= 1'b0;
        sleep_before = -1;
        wake_armed = 1'b1;
        present(next_op);
        $display("pattern: %0t ps, sleep dropped", $time);
      end
    end
  end

  // mark the first rise of ready after the wake-up
  // In the sleep run q must still be low there, since the output latch wakes holding 0.
  always @(posedge ready) begin
    if (wake_armed) begin
      wake_armed = 1'b0;
      mark <= 1'b1;
      $display("pattern: %0t ps, ready after the wake-up", $time);
      if (wake_q_check) begin
        int right;
        right = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
          if (q[bit_index] === 1'b0)
            right++;
        count_good(right);
        $display("pattern: %0t ps, q %h as ready rises, %0d of 16 bits low", $time, q, right);
      end
    end
  end

endmodule
