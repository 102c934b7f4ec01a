// JURAM sequencer

module juram_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        wr,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic        ready,
  output logic        pc_b,
  output logic        wl_en,
  output logic        we,
  output logic        se,
  output logic [3:0]  a,
  output logic [15:0] d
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

  // Rising edges since acceptance. It comes out of reset at 3 so that the first rising edge
  // after the synchronised release raises ready.
  logic [1:0] step;
  logic       write_cycle;

  // accept a request and step through the cycle
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      ready       <= 1'b0;
      step        <= 2'd3;
      write_cycle <= 1'b0;
      pc_b        <= 1'b0;
      a           <= '0;
      d           <= '0;
    end else if (ready) begin
      if (req) begin
        ready       <= 1'b0;
        step        <= 2'd1;
        write_cycle <= wr;
        pc_b        <= 1'b1;
        a           <= addr;
        d           <= din;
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
