// JURAM sequencer testbench
`timescale 1ns/1ps

module juram_seq_tb;

  localparam realtime PERIOD = 2.5;
  localparam realtime FIRST_RISE = 1.25;

  // sequencer
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        req = 1'b0;
  logic        wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        ready, pc_b, wl_en, we, se;
  logic [3:0]  a;
  logic [15:0] d;

  juram_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // failure log
  int          failures = 0;
  int          checks = 0;
  logic [24:0] unknown_seen = '0;
  logic [24:0] phase_unknown = '0;
  bit          reset_applied = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("%t  FAIL  %s", $realtime, what);
    if (failures == 30)
      $display("%t  further failures are counted but not shown", $realtime);
  endtask

  // requests taken and not yet carried out
  bit          op_write[$];
  logic [3:0]  op_addr[$];
  logic [15:0] op_data[$];
  int          op_id[$];
  int          executed = 0;

  // macro model
  logic [15:0] memory[16];
  logic [15:0] q;
  logic [3:0]  write_addr;
  logic [15:0] write_data;
  bit          write_open = 1'b0;

  task automatic execute(input bit write, input logic [3:0] address, input logic [15:0] data);
    bit          want_write;
    logic [3:0]  want_addr;
    logic [15:0] want_data;
    int          want_id;
    executed++;
    if (op_id.size() == 0) begin
      fail($sformatf("%s of word %0d without a request taken", write ? "write" : "read", address));
      return;
    end
    want_write = op_write.pop_front();
    want_addr = op_addr.pop_front();
    want_data = op_data.pop_front();
    want_id = op_id.pop_front();
    if (want_write != write || want_addr !== address || want_data !== data)
      fail($sformatf("request %0d asked %s word %0d data %h, macro did %s word %0d data %h", want_id,
                     want_write ? "write" : "read", want_addr, want_data,
                     write ? "write" : "read", address, data));
  endtask

  // latch the write at its start, since reset may end it
  always @(posedge we) begin
    write_addr = a;
    write_data = d;
    write_open = 1'b1;
  end

  always @(negedge we) begin
    if (write_open) begin
      memory[write_addr] = write_data;
      execute(1'b1, write_addr, write_data);
    end
    write_open = 1'b0;
  end

  always @(posedge se) begin
    q = memory[a];
    execute(1'b0, a, q);
  end

  // check the macro's timing rules as they happen
  always @(a or d)
    if (rst_n && wl_en === 1'b1)
      fail("address or data changed while wl_en was high");

  always @(posedge se)
    if (pc_b !== 1'b1)
      fail("se rose while precharge was on");

  always @(negedge se)
    if (rst_n && pc_b !== 1'b0)
      fail("se fell while precharge was off, so the sense nodes share charge with floating bitlines");

  // reference schedule, in half periods since acceptance; 8 means idle
  // After a release the synchroniser takes two rising edges, and the third raises ready. A release
  // that falls exactly on a rising edge may or may not count that edge, so the check after the
  // second edge takes whichever the sequencer did.
  int          half_steps = 8;
  int          sync_edges = 2;
  realtime     release_time = -1;
  bit          release_on_edge = 1'b0;
  bit          release_undecided = 1'b0;
  bit          ref_ready = 1'b0;
  bit          ref_fresh = 1'b0;
  bit          ref_write = 1'b0;
  logic [3:0]  ref_a = '0;
  logic [15:0] ref_d = '0;
  logic [15:0] shadow[16];
  int          presented_id = -1;
  int          taken = 0;
  event        accepted;
  realtime     accept_time = 0;

  always @(negedge rst_n) begin
    half_steps = 8;
    sync_edges = 0;
    ref_ready = 1'b0;
    ref_fresh = 1'b1;
    ref_write = 1'b0;
    ref_a = '0;
    ref_d = '0;
    reset_applied = 1'b1;
  end

  function automatic bit at_release();
    return $realtime > release_time - 0.0005 && $realtime < release_time + 0.0005;
  endfunction

  always @(posedge clk) begin
    if (rst_n || at_release()) begin
      if (sync_edges < 2) begin
        if (!at_release())
          sync_edges++;
        if (sync_edges == 2 && release_on_edge)
          release_undecided = 1'b1;
      end else if (ref_ready && req === 1'b1) begin
        if (presented_id != taken)
          fail($sformatf("took request %0d while request %0d was due", presented_id, taken));
        if (op_id.size() != 0) begin
          fail($sformatf("request %0d was never carried out", op_id[0]));
          op_write.delete();
          op_addr.delete();
          op_data.delete();
          op_id.delete();
        end
        op_write.push_back(wr);
        op_addr.push_back(addr);
        op_data.push_back(wr ? din : shadow[addr]);
        op_id.push_back(presented_id);
        if (wr)
          shadow[addr] = din;
        taken++;
        ref_ready = 1'b0;
        half_steps = 0;
        ref_write = wr;
        ref_a = addr;
        ref_d = din;
        accept_time = $realtime;
        -> accepted;
      end else begin
        if (half_steps < 8)
          half_steps++;
        if (ref_fresh || half_steps == 6)
          ref_ready = 1'b1;
        ref_fresh = 1'b0;
      end
    end
  end

  always @(negedge clk)
    if (rst_n && half_steps < 8)
      half_steps++;

  function automatic logic [24:0] expected_outputs();
    bit busy = half_steps < 8;
    bit word_line = half_steps == 1 || half_steps == 2;
    bit sensing = half_steps == 3 || half_steps == 4;
    return {ref_ready, busy && half_steps <= 3, word_line, ref_write && word_line,
            !ref_write && sensing, ref_a, ref_d};
  endfunction

  function automatic string difference(input logic [24:0] seen, input logic [24:0] want);
    string names[5] = '{"ready", "pc_b", "wl_en", "we", "se"};
    string text = "";
    for (int i = 0; i < 5; i++)
      if (seen[24 - i] !== want[24 - i])
        text = {text, $sformatf(" %s %b not %b", names[i], seen[24 - i], want[24 - i])};
    if (seen[19:16] !== want[19:16])
      text = {text, $sformatf(" a %h not %h", seen[19:16], want[19:16])};
    if (seen[15:0] !== want[15:0])
      text = {text, $sformatf(" d %h not %h", seen[15:0], want[15:0])};
    return text;
  endfunction

  // compare every output with the reference after every edge
  task automatic check_outputs();
    logic [24:0] seen, want;
    seen = {ready, pc_b, wl_en, we, se, a, d};
    want = expected_outputs();
    checks++;
    if (reset_applied)
      for (int i = 0; i < 25; i++)
        if (seen[i] !== 1'b0 && seen[i] !== 1'b1) begin
          unknown_seen[i] = 1'b1;
          phase_unknown[i] = 1'b1;
        end
    if (seen !== want && half_steps < 8)
      fail($sformatf("%0d half periods after acceptance:%s", half_steps, difference(seen, want)));
    else if (seen !== want)
      fail($sformatf("idle:%s", difference(seen, want)));
    if (we === 1'b1 && pc_b !== 1'b1)
      fail("we high while precharge was on");
    if (wl_en === 1'b1 && pc_b !== 1'b1)
      fail("wl_en high while precharge was on");
    if (se === 1'b1 && we === 1'b1)
      fail("se and we high together");
  endtask

  always @(clk) begin
    #0.2;
    settle_release();
    check_outputs();
  end

  // the reset acts at once, without a clock edge
  always @(negedge rst_n) begin
    #0.1;
    check_outputs();
  end

  // outputs move only on clock edges and on reset
  realtime last_edge = -1;
  realtime last_reset = -1;

  always @(clk)
    last_edge = $realtime;

  always @(negedge rst_n)
    last_reset = $realtime;

  always @(ready or pc_b or wl_en or we or se or a or d)
    if (reset_applied && $realtime != last_edge && $realtime != last_reset)
      fail("an output changed between clock edges");

  // requester
  int          issued = 0;
  realtime     earliest = 0;
  int unsigned noise = 32'h1234_5678;

  function automatic int unsigned next_noise();
    noise = noise * 32'd1103515245 + 32'd12345;
    return noise >> 8;
  endfunction

  function automatic realtime next_rise_after(input realtime t);
    realtime rise = FIRST_RISE;
    while (rise <= t + 0.0005)
      rise += PERIOD;
    return rise;
  endfunction

  // present a request after a lead time and hold it until it is taken
  // keep leaves req high, so the caller must present the next request at once.
  task automatic send(input bit write, input logic [3:0] address, input logic [15:0] data,
                      input realtime lead = 0, input bit keep = 1'b0);
    realtime presented, due;
    if (lead > 0)
      #(lead);
    req <= 1'b1;
    wr <= write;
    addr <= address;
    din <= data;
    presented_id <= issued;
    issued++;
    presented = $realtime;
    @(accepted);
    due = next_rise_after(presented);
    if (due < earliest)
      due = earliest;
    if ($realtime > due + 0.001 || $realtime < due - 0.001)
      fail($sformatf("request presented at %.2f ns taken at %.2f ns, not at %.2f ns", presented,
                     $realtime, due));
    earliest = $realtime + 10.0;
    if (!keep) begin
      req <= 1'b0;
      presented_id <= -1;
      wr <= next_noise() % 2;
      addr <= next_noise();
      din <= next_noise();
    end
  endtask

  // pulse req while busy; it must be ignored
  task automatic pulse_while_busy(input realtime lead, input realtime width);
    #(lead);
    req <= 1'b1;
    wr <= 1'b1;
    addr <= next_noise();
    din <= next_noise();
    presented_id <= -2;
    #(width);
    req <= 1'b0;
    presented_id <= -1;
  endtask

  // take the edge that the sequencer counted for a release right on it
  task automatic settle_release();
    if (!release_undecided)
      return;
    release_undecided = 1'b0;
    release_on_edge = 1'b0;
    if (ready === 1'b1 && !ref_ready) begin
      ref_ready = 1'b1;
      ref_fresh = 1'b0;
      earliest -= PERIOD;
      $display("%t  the release on the rising edge counted that edge", $realtime);
    end else begin
      $display("%t  the release on the rising edge left that edge out", $realtime);
    end
  endtask

  // hold reset for a while, then note when the next request may be taken
  // The release time is set before the wait, so the reference knows it on an edge at that time.
  task automatic reset_pulse(input realtime width);
    realtime since_rise;
    rst_n = 1'b0;
    release_time = $realtime + width;
    since_rise = release_time - next_rise_after(release_time - PERIOD);
    release_on_edge = since_rise > -0.0005 && since_rise < 0.0005;
    #(width);
    rst_n = 1'b1;
    earliest = next_rise_after($realtime) + 3 * PERIOD;
  endtask

  // release reset at an offset from a rising edge, with a write waiting, and read the word back
  task automatic release_at(input realtime offset, input logic [3:0] word);
    int          failures_before = failures;
    logic [15:0] data = next_noise();
    phase_unknown = '0;
    @(posedge clk);
    #0.6;
    fork
      reset_pulse(2 * PERIOD - 0.6 + offset);
      send(1'b1, word, data, 1.0);
    join
    send(1'b0, word, next_noise(), 0);
    #(3 * PERIOD);
    $display("%t  release %6.3f ns after a rising edge: failures %0d, unknown bits %0d", $realtime,
             offset, failures - failures_before, $countones(phase_unknown));
  endtask

  // eight phases evenly spread, and a picosecond around the rising edge
  realtime     release_offsets[10] = '{0.0, 0.001, 0.3125, 0.625, 0.9375, 1.25, 1.5625, 1.875,
                                       2.1875, 2.499};

  function automatic logic [15:0] checkerboard(input int word);
    return word % 2 ? 16'hAAAA : 16'h5555;
  endfunction

  initial begin
    $timeformat(-9, 2, " ns", 10);

    $display("%t  reset at power-up, with no clock edge before the check", $realtime);
    #0.3;
    reset_pulse(5.8);

    $display("%t  single write and read from idle", $realtime);
    send(1'b1, 4'd9, 16'hC3A5, 3.1);
    send(1'b0, 4'd9, next_noise(), 6.0);

    $display("%t  back-to-back writes of every word", $realtime);
    for (int word = 0; word < 16; word++)
      send(1'b1, word, checkerboard(word) ^ (16'h0101 * word), word == 0 ? 5.0 : 0, word != 15);

    $display("%t  back-to-back reads of every word", $realtime);
    for (int word = 0; word < 16; word++)
      send(1'b0, word, next_noise(), word == 0 ? 0.7 : 0, word != 15);

    $display("%t  back-to-back reads and writes mixed", $realtime);
    for (int n = 0; n < 24; n++)
      send(n % 3 == 1, next_noise(), next_noise(), 0, n != 23);

    $display("%t  requests raised at every half period after acceptance", $realtime);
    for (int k = 0; k < 10; k++)
      for (int shift = 0; shift < 3; shift++)
        send((k + shift) % 2, next_noise(), next_noise(), k * 1.25 + shift * 0.4);

    $display("%t  requests raised at four points of the clock from idle", $realtime);
    for (int k = 0; k < 4; k++)
      send(k % 2, next_noise(), next_noise(), 20.0 + k * 0.625);

    $display("%t  req pulsed while busy and dropped before ready", $realtime);
    send(1'b1, 4'd5, 16'h0F0F, 1.0);
    pulse_while_busy(0.6, 6.3);
    send(1'b0, 4'd5, next_noise(), 4.0);
    pulse_while_busy(0.6, 2.5);
    send(1'b0, 4'd9, next_noise(), 0.7);

    $display("%t  reset during a write with the next request waiting", $realtime);
    send(1'b1, 4'd3, 16'h1234, 2.2);
    fork
      begin
        #2.0;
        reset_pulse(2.6);
      end
      send(1'b0, 4'd3, next_noise(), 1.0);
    join

    $display("%t  reset while se is high with the next request waiting", $realtime);
    fork
      begin
        #4.3;
        reset_pulse(2.1);
      end
      send(1'b1, 4'd3, 16'hFEDC, 0.5);
    join
    send(1'b0, 4'd3, next_noise(), 0, 1'b1);
    send(1'b0, 4'd9, next_noise(), 0);

    $display("%t  reset released at ten phases of the clock", $realtime);
    #10;
    foreach (release_offsets[k])
      release_at(release_offsets[k], k);

    #30;
    $display("%t  %0d requests issued, %0d taken, %0d carried out, %0d output checks", $realtime,
             issued, taken, executed, checks);
    if (taken != issued)
      fail($sformatf("%0d requests issued but %0d taken", issued, taken));
    if (op_id.size() != 0)
      fail($sformatf("%0d requests taken but never carried out", op_id.size()));
    $display("failures = %0d", failures);
    $display("reset_unknown_bits = %0d", $countones(unknown_seen));
    $finish;
  end

  initial begin
    #20us;
    fail("the bench did not finish");
    $display("failures = %0d", failures);
    $display("reset_unknown_bits = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
