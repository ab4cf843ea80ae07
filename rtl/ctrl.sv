module ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp_i,
  input  logic       cmp_r,
  output logic       park_i,
  output logic [4:0] code,
  output logic       ovf,
  output logic       valid
);

  function automatic logic [7:0] gray_decode(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [7:0] gray_encode(input logic [7:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // host clock domain
  logic en_meta, en_sync;
  logic toggle_meta, toggle_sync, toggle_seen;

  // reference domain
  logic       arm, park_seen, unpark, window, overflow, toggle;
  logic [4:0] periods;
  logic [7:0] sample, base;
  logic [4:0] result_code;
  logic       result_ovf;

  // input domain
  logic [7:0] edges;
  logic       park_clear_n;

  // input edge counter
  always_ff @(posedge cmp_i or negedge rst_n)
    if (!rst_n)
      edges <= '0;
    else
      edges <= gray_encode(gray_decode(edges) + 8'd1);

  // The parked loop holds cmp_i high and gives no edge, so the park is
  // cleared asynchronously by unpark from the reference domain.
  assign park_clear_n = rst_n & ~unpark;

  always_ff @(posedge cmp_i or negedge park_clear_n)
    if (!park_clear_n)
      park_i <= 1'b0;
    else if (arm)
      park_i <= 1'b1;

  // window control
  logic [7:0] running;
  logic       over, start, done, timeout;

  assign running = gray_decode(sample) - base;
  assign over    = |running[7:5];

  // Start one edge after the park was sampled, so the counter has been still
  // for a whole reference period when its t0 snapshot is taken.
  assign start   = arm & park_seen & ~unpark;
  assign done    = window & ~unpark & (periods == 5'd0);
  assign timeout = arm & (periods == 5'd31);

  always_ff @(posedge cmp_r or negedge rst_n)
    if (!rst_n) begin
      park_seen   <= 1'b0;
      sample      <= '0;
      unpark      <= 1'b0;
      base        <= '0;
      arm         <= 1'b0;
      window      <= 1'b0;
      periods     <= '0;
      overflow    <= 1'b0;
      result_code <= '0;
      result_ovf  <= 1'b0;
      toggle      <= 1'b0;
    end else begin
      park_seen <= park_i;
      sample    <= edges;
      unpark    <= park_seen & ~window & ~unpark;

      if (unpark)
        base <= gray_decode(sample);

      if (start) begin
        arm      <= 1'b0;
        window   <= 1'b1;
        periods  <= '0;
        overflow <= 1'b0;
      end else if (window) begin
        periods <= periods + 5'd1;
        if (!unpark && over)
          overflow <= 1'b1;
        if (done) begin
          window      <= 1'b0;
          arm         <= en_sync;
          periods     <= '0;
          result_code <= (overflow || over) ? 5'd0 : running[4:0];
          result_ovf  <= overflow || over;
          toggle      <= ~toggle;
        end
      end else if (arm) begin
        periods <= periods + 5'd1;
        if (timeout) begin
          arm         <= en_sync;
          result_code <= '0;
          result_ovf  <= 1'b0;
          toggle      <= ~toggle;
        end
      end else begin
        // en_sync comes from the host clock domain and must reach no flop
        // but arm, which has a whole reference period to settle.
        arm     <= en_sync;
        periods <= '0;
      end
    end

  // result handover
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta     <= 1'b0;
      en_sync     <= 1'b0;
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_seen <= 1'b0;
      valid       <= 1'b0;
      code        <= '0;
      ovf         <= 1'b0;
    end else begin
      en_meta     <= en;
      en_sync     <= en_meta;
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
      valid       <= toggle_sync ^ toggle_seen;
      if (toggle_sync ^ toggle_seen) begin
        code <= result_code;
        ovf  <= result_ovf;
      end
    end

endmodule
