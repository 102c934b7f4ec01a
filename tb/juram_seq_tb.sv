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
  logic        sleep = 1'b0;
  logic        ready, slp, pc_b, wl_en, we, se;
  logic [3:0]  a;
  logic [15:0] d;

  juram_seq dut (.*);

  // The bench follows the sequencer's own wake-up, whatever its default.
  int          wake_cycles = dut.WAKE_CYCLES;

  // keep the clock on its grid while it is stopped
  bit          clock_running = 1'b1;

  always #(PERIOD / 2)
    if (clock_running)
      clk = ~clk;

  // failure log
  int          failures = 0;
  int          checks = 0;
  logic [25:0] unknown_seen = '0;
  logic [25:0] phase_unknown = '0;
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
  // q is clamped low while slp is high and then changes only on a read, so it is low from every
  // reset until the next read.
  logic [15:0] memory[16];
  logic [15:0] q = 'x;
  bit          first_read_due = 1'b0;
  int          resets = 0;
  int          first_reads = 0;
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

  always @(posedge slp)
    q = '0;

  always @(posedge se) begin
    if (first_read_due && q === '0)
      first_reads++;
    first_read_due = 1'b0;
    if (slp !== 1'b0)
      fail("se rose in retention");
    else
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
  // After a release the synchroniser takes two rising edges, and the third samples sleep. A
  // release that falls exactly on a rising edge may or may not count that edge, so the check after
  // the second edge takes whichever the sequencer did.
  int          half_steps = 8;
  int          sync_edges = 2;
  realtime     release_time = -1;
  bit          release_on_edge = 1'b0;
  bit          release_undecided = 1'b0;
  bit          ref_ready = 1'b0;
  bit          ref_slp = 1'b0;
  bit          ref_entering = 1'b0;
  int          ref_wake = 0;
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
    ref_slp = 1'b1;
    ref_entering = 1'b0;
    ref_wake = 0;
    ref_write = 1'b0;
    ref_a = '0;
    ref_d = '0;
    reset_applied = 1'b1;
    first_read_due = 1'b1;
    resets++;
  end

  // drop slp and count the wake-up
  task automatic ref_wake_up();
    ref_slp = 1'b0;
    ref_wake = wake_cycles;
    if (wake_cycles == 0)
      ref_ready = 1'b1;
  endtask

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
      end else if (ref_slp) begin
        if (sleep === 1'b0)
          ref_wake_up();
      end else if (ref_wake > 0) begin
        ref_wake--;
        if (ref_wake == 0)
          ref_ready = 1'b1;
      end else if (ref_entering) begin
        ref_entering = 1'b0;
        ref_slp = 1'b1;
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
      end else if (ref_ready && sleep === 1'b1) begin
        ref_ready = 1'b0;
        ref_entering = 1'b1;
      end else begin
        if (half_steps < 8)
          half_steps++;
        if (half_steps == 6)
          ref_ready = 1'b1;
      end
    end
  end

  always @(negedge clk)
    if (rst_n && half_steps < 8)
      half_steps++;

  function automatic logic [25:0] expected_outputs();
    bit busy = half_steps < 8;
    bit word_line = half_steps == 1 || half_steps == 2;
    bit sensing = half_steps == 3 || half_steps == 4;
    return {ref_slp, ref_ready, busy && half_steps <= 3, word_line, ref_write && word_line,
            !ref_write && sensing, ref_a, ref_d};
  endfunction

  function automatic string difference(input logic [25:0] seen, input logic [25:0] want);
    string names[6] = '{"slp", "ready", "pc_b", "wl_en", "we", "se"};
    string text = "";
    for (int i = 0; i < 6; i++)
      if (seen[25 - i] !== want[25 - i])
        text = {text, $sformatf(" %s %b not %b", names[i], seen[25 - i], want[25 - i])};
    if (seen[19:16] !== want[19:16])
      text = {text, $sformatf(" a %h not %h", seen[19:16], want[19:16])};
    if (seen[15:0] !== want[15:0])
      text = {text, $sformatf(" d %h not %h", seen[15:0], want[15:0])};
    return text;
  endfunction

  function automatic string ref_state();
    if (ref_slp)
      return "asleep";
    if (ref_wake > 0)
      return "waking";
    if (ref_entering)
      return "entering retention";
    return "idle";
  endfunction

  // compare every output with the reference after every edge
  task automatic check_outputs();
    logic [25:0] seen, want;
    seen = {slp, ready, pc_b, wl_en, we, se, a, d};
    want = expected_outputs();
    checks++;
    if (reset_applied)
      for (int i = 0; i < 26; i++)
        if (seen[i] !== 1'b0 && seen[i] !== 1'b1) begin
          unknown_seen[i] = 1'b1;
          phase_unknown[i] = 1'b1;
        end
    if (seen !== want && half_steps < 8)
      fail($sformatf("%0d half periods after acceptance:%s", half_steps, difference(seen, want)));
    else if (seen !== want)
      fail($sformatf("%s:%s", ref_state(), difference(seen, want)));
    if (we === 1'b1 && pc_b !== 1'b1)
      fail("we high while precharge was on");
    if (wl_en === 1'b1 && pc_b !== 1'b1)
      fail("wl_en high while precharge was on");
    if (se === 1'b1 && we === 1'b1)
      fail("se and we high together");
    if (slp === 1'b1 && {ready, pc_b, wl_en, we, se} !== 5'b0)
      fail("ready, pc_b, wl_en, we or se high in retention");
    if (first_read_due && q !== '0)
      fail($sformatf("q is %h between a reset and the first read", q));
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

  always @(slp or ready or pc_b or wl_en or we or se or a or d)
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
    if (slp === 1'b0 && ref_slp) begin
      ref_wake_up();
      earliest -= PERIOD;
      $display("%t  the release on the rising edge counted that edge", $realtime);
    end else begin
      $display("%t  the release on the rising edge left that edge out", $realtime);
    end
  endtask

  // hold reset for a while, then note when the next request may be taken
  // The release time is set before the wait, so the reference knows it on an edge at that time.
  // The time noted holds when sleep is low at the first edge after the synchronised release.
  task automatic reset_pulse(input realtime width);
    realtime since_rise;
    rst_n = 1'b0;
    release_time = $realtime + width;
    since_rise = release_time - next_rise_after(release_time - PERIOD);
    release_on_edge = since_rise > -0.0005 && since_rise < 0.0005;
    #(width);
    rst_n = 1'b1;
    earliest = next_rise_after($realtime) + (3 + wake_cycles) * PERIOD;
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

  // stand 0.6 ns after a rising edge, with ready high at the next one
  task automatic wait_ready();
    do
      @(posedge clk);
    while ($realtime + PERIOD < earliest - 0.001);
    #0.6;
  endtask

  // raise sleep while idle and return the next rising edge, where the entry begins
  task automatic enter_sleep(output realtime entry_edge);
    wait_ready();
    sleep <= 1'b1;
    entry_edge = next_rise_after($realtime);
  endtask

  // drop sleep and note when the next request may be taken
  // The wake-up starts at the first rising edge after the one that raised slp.
  task automatic drop_sleep(input realtime slp_edge);
    realtime wake_edge;
    wake_edge = next_rise_after($realtime);
    if (wake_edge < slp_edge + PERIOD - 0.001)
      wake_edge = slp_edge + PERIOD;
    sleep <= 1'b0;
    earliest = wake_edge + (wake_cycles + 1) * PERIOD;
  endtask

  // restart a stopped clock 0.5 ns before its next edge on the grid, and return the first rise
  task automatic restart_clock(output realtime first_rise);
    realtime first_edge;
    first_rise = next_rise_after($realtime + 0.5);
    first_edge = clk ? first_rise - PERIOD / 2 : first_rise;
    if (first_edge < $realtime + 0.5) begin
      first_rise += PERIOD;
      first_edge += PERIOD;
    end
    #(first_edge - 0.5 - $realtime);
    clock_running = 1'b1;
  endtask

  function automatic string operation(input bit write);
    return write ? "write" : "read";
  endfunction

  function automatic string level(input bit high);
    return high ? "high" : "low";
  endfunction

  // raise sleep at a phase of a read or a write, wake and read the word back
  // The operation ends and ready is high for one rising edge, which begins the entry.
  task automatic sleep_during(input bit write, input int phase);
    int          failures_before = failures;
    logic [3:0]  word = next_noise();
    realtime     accept_edge, offset;
    wait_ready();
    accept_edge = next_rise_after($realtime);
    offset = (phase - 1) * PERIOD / 2 + 0.3;
    fork
      send(write, word, next_noise(), 0);
      begin
        #(accept_edge + offset - $realtime);
        sleep <= 1'b1;
      end
    join
    #(accept_edge + 7 * PERIOD + 0.6 - $realtime);
    drop_sleep(accept_edge + 5 * PERIOD);
    send(1'b0, word, next_noise(), 1.0);
    $display("%t  sleep raised %5.2f ns after the edge taking a %-5s: failures %0d", $realtime, offset,
             operation(write), failures - failures_before);
  endtask

  // hold a request through retention and the wake-up, presented at an offset from the entry edge
  // A request presented before the entry edge is taken there, and the entry follows its cycle.
  task automatic request_through_sleep(input bit write, input realtime offset);
    int          failures_before = failures;
    logic [3:0]  word = next_noise();
    realtime     entry_edge, slp_edge;
    enter_sleep(entry_edge);
    slp_edge = entry_edge + (offset < 0 ? 5 : 1) * PERIOD;
    fork
      send(write, word, next_noise(), entry_edge + offset - $realtime);
      begin
        #(slp_edge + 4 * PERIOD + 0.6 - $realtime);
        drop_sleep(slp_edge);
      end
    join
    send(1'b0, word, next_noise(), 1.0);
    $display("%t  %-5s presented %5.2f ns after the entry edge: failures %0d", $realtime,
             operation(write), offset, failures - failures_before);
  endtask

  // stop the clock in retention for 50 ns or more, then restart it on its grid
  // With drop_first, sleep falls and a read is presented while the clock is stopped, so the first
  // rising edge after the restart starts the wake-up.
  task automatic stop_clock_in_sleep(input bit drop_first, input bit stop_high);
    int          failures_before = failures;
    logic [3:0]  word = next_noise();
    realtime     entry_edge, first_rise;
    enter_sleep(entry_edge);
    #(entry_edge + PERIOD - $realtime);
    if (stop_high)
      @(posedge clk);
    else
      @(negedge clk);
    #0.3;
    clock_running = 1'b0;
    repeat (5) begin
      #10;
      check_outputs();
    end
    if (drop_first) begin
      fork
        send(1'b0, word, next_noise(), 20.0);
        begin
          #10;
          sleep <= 1'b0;
          repeat (5) begin
            #10;
            check_outputs();
          end
          restart_clock(first_rise);
          earliest = first_rise + (wake_cycles + 1) * PERIOD;
        end
      join
    end else begin
      restart_clock(first_rise);
      #(first_rise + 3 * PERIOD + 0.6 - $realtime);
      drop_sleep(entry_edge + PERIOD);
      send(1'b0, word, next_noise(), 1.0);
    end
    $display("%t  clock stopped %s, first rise at %.2f ns with sleep %s: failures %0d", $realtime,
             level(stop_high), first_rise, level(!drop_first), failures - failures_before);
  endtask

  // reset in retention, with sleep still high after the release or low before it
  task automatic reset_in_sleep(input bit sleep_after);
    int          failures_before = failures;
    logic [3:0]  word = next_noise();
    realtime     entry_edge;
    enter_sleep(entry_edge);
    #(entry_edge + 3 * PERIOD + 0.9 - $realtime);
    if (sleep_after) begin
      reset_pulse(4.0);
      #(8 * PERIOD);
      drop_sleep(0);
      send(1'b1, word, next_noise(), 1.0);
    end else begin
      fork
        reset_pulse(4.0);
        begin
          #1.0;
          sleep <= 1'b0;
        end
        send(1'b1, word, next_noise(), 2.0);
      join
    end
    send(1'b0, word, next_noise(), 0);
    $display("%t  reset in retention with sleep %s after the release: failures %0d", $realtime,
             level(sleep_after), failures - failures_before);
  endtask

  // reset between the entry edge and slp, or one edge into the wake-up
  task automatic reset_in_transition(input bit waking);
    int          failures_before = failures;
    realtime     entry_edge;
    string       where = "between the entry edge and slp";
    enter_sleep(entry_edge);
    if (waking) begin
      where = "one edge into the wake-up";
      #(entry_edge + 2 * PERIOD + 0.6 - $realtime);
      drop_sleep(entry_edge + PERIOD);
      #(2 * PERIOD);
    end else begin
      #(entry_edge + 0.6 - $realtime);
      sleep <= 1'b0;
    end
    reset_pulse(3.0);
    send(1'b0, next_noise(), next_noise(), 0);
    $display("%t  reset %s: failures %0d", $realtime, where, failures - failures_before);
  endtask

  // drop sleep before slp has risen; the entry still completes
  task automatic short_sleep();
    int          failures_before = failures;
    realtime     entry_edge;
    enter_sleep(entry_edge);
    #(entry_edge + 0.6 - $realtime);
    drop_sleep(entry_edge + PERIOD);
    send(1'b0, next_noise(), next_noise(), 0.4);
    $display("%t  sleep dropped right after the entry edge: failures %0d", $realtime,
             failures - failures_before);
  endtask

  // raise sleep again some rising edges after slp falls, with or without a request
  // It counts from the first rising edge with ready high, unless a request is taken there.
  task automatic sleep_during_wake(input int edges, input bit with_request);
    int          failures_before = failures;
    logic [3:0]  word = next_noise();
    realtime     entry_edge, wake_edge, slp_edge;
    string       waiting = "";
    enter_sleep(entry_edge);
    #(entry_edge + 2 * PERIOD + 0.6 - $realtime);
    drop_sleep(entry_edge + PERIOD);
    wake_edge = entry_edge + 3 * PERIOD;
    #(wake_edge + edges * PERIOD + 0.6 - $realtime);
    sleep <= 1'b1;
    if (with_request) begin
      waiting = " with a write waiting";
      send(1'b1, word, next_noise(), 0);
      slp_edge = wake_edge + (wake_cycles + 6) * PERIOD;
    end else begin
      slp_edge = wake_edge + (wake_cycles + 2) * PERIOD;
    end
    #(slp_edge + 2 * PERIOD + 0.6 - $realtime);
    drop_sleep(slp_edge);
    send(1'b0, word, next_noise(), 1.0);
    $display("%t  sleep raised %0d edges into the wake-up%s: failures %0d", $realtime, edges, waiting,
             failures - failures_before);
  endtask

  // pulse req in retention and drop it before the wake-up; it must be ignored
  task automatic pulse_in_sleep();
    int          failures_before = failures;
    realtime     entry_edge;
    enter_sleep(entry_edge);
    pulse_while_busy(entry_edge + 2 * PERIOD + 0.6 - $realtime, 3 * PERIOD);
    drop_sleep(entry_edge + PERIOD);
    send(1'b0, next_noise(), next_noise(), 0.4);
    $display("%t  req pulsed in retention: failures %0d", $realtime, failures - failures_before);
  endtask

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

    $display("%t  sleep raised at every half period of a read and of a write", $realtime);
    for (int phase = 0; phase <= 8; phase++) begin
      sleep_during(1'b0, phase);
      sleep_during(1'b1, phase);
    end

    $display("%t  requests held through retention and the wake-up", $realtime);
    request_through_sleep(1'b1, -0.3);
    request_through_sleep(1'b0, 0.6);
    request_through_sleep(1'b1, 3 * PERIOD + 1.6);
    request_through_sleep(1'b0, 6 * PERIOD + 1.0);
    pulse_in_sleep();
    short_sleep();

    $display("%t  clock stopped in retention", $realtime);
    stop_clock_in_sleep(1'b1, 1'b0);
    stop_clock_in_sleep(1'b0, 1'b0);
    stop_clock_in_sleep(1'b1, 1'b1);
    stop_clock_in_sleep(1'b0, 1'b1);

    $display("%t  reset in retention and around it", $realtime);
    reset_in_sleep(1'b1);
    reset_in_sleep(1'b0);
    reset_in_transition(1'b0);
    reset_in_transition(1'b1);

    $display("%t  sleep raised again during the wake-up", $realtime);
    for (int edges = 0; edges < wake_cycles; edges++)
      sleep_during_wake(edges, 1'b0);
    sleep_during_wake(0, 1'b1);

    #30;
    $display("%t  %0d requests issued, %0d taken, %0d carried out, %0d output checks", $realtime,
             issued, taken, executed, checks);
    if (taken != issued)
      fail($sformatf("%0d requests issued but %0d taken", issued, taken));
    if (op_id.size() != 0)
      fail($sformatf("%0d requests taken but never carried out", op_id.size()));
    $display("%t  %0d resets, q low until the next read after %0d of them", $realtime, resets,
             first_reads);
    if (first_reads != resets)
      fail("a reset was not followed by a read with q low");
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
