// JURAM sequencer

module juram_seq #(
  parameter int ADDR_WIDTH  = 4, // 4 for 16 words, 6 for 64
  parameter int WAKE_CYCLES = 4  // rising edges from the fall of slp to ready
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  req,
  input  logic                  wr,
  input  logic [ADDR_WIDTH-1:0] addr,
  input  logic [15:0]           din,
  input  logic                  sleep,
  output logic                  ready,
  output logic                  slp,
  output logic                  pc_b,
  output logic                  wl_en,
  output logic                  we,
  output logic                  se,
  output logic [ADDR_WIDTH-1:0] a,
  output logic [15:0]           d
);

  // release reset on a rising edge
  // Reset asserts at once but ends only through two flip-flops, so a release at any phase of clk
  // reaches every register on the same edge and never within its recovery or removal window.
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // Rising edges since acceptance, held at 0 while idle, asleep or waking.
  logic [1:0] step;
  logic       write_cycle;

  // wake-up count
  localparam int WAKE_BITS = WAKE_CYCLES > 0 ? $clog2(WAKE_CYCLES + 1) : 1;
  logic [WAKE_BITS-1:0] wake;

  // accept a request, step through the cycle, sleep and wake
  // Reset holds the macro in retention, and the first rising edge after the synchronised release
  // samples sleep. Only the entry leaves ready low with slp, wake and step all at 0, so the edge
  // after it raises slp whatever sleep does then.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      ready       <= 1'b0;
      slp         <= 1'b1;
      wake        <= '0;
      step        <= 2'd0;
      write_cycle <= 1'b0;
      pc_b        <= 1'b0;
      a           <= '0;
      d           <= '0;
    end else if (slp) begin
      if (!sleep) begin
        slp   <= 1'b0;
        wake  <= WAKE_BITS'(WAKE_CYCLES);
        ready <= WAKE_CYCLES == 0;
      end
    end else if (wake != '0) begin
      wake <= wake - 1'b1;
      if (wake == 1)
        ready <= 1'b1;
    end else if (!ready && step == 2'd0) begin
      slp <= 1'b1;
    end else if (ready) begin
      if (req) begin
        ready       <= 1'b0;
        step        <= 2'd1;
        write_cycle <= wr;
        pc_b        <= 1'b1;
        a           <= addr;
        d           <= din;
      end else if (sleep) begin
        ready <= 1'b0;
      end
    end else begin
      step <= step + 2'd1;
      if (step == 2'd2)
        pc_b <= 1'b0;
      if (step == 2'd3)
        ready <= 1'b1;
    end
  end

  // drive the word line, write and sense phases
  // Precharge turns back on at 5 ns, so se falls at 6.25 ns onto bitlines that are held high.
  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      wl_en <= 1'b0;
      we    <= 1'b0;
      se    <= 1'b0;
    end else begin
      case (step)
        2'd1: begin
          wl_en <= 1'b1;
          we    <= write_cycle;
        end
        2'd2: begin
          wl_en <= 1'b0;
          we    <= 1'b0;
          se    <= !write_cycle;
        end
        2'd3:
          se <= 1'b0;
        default: ;
      endcase
    end
  end

endmodule
