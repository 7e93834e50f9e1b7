// Start-up sequencer, power-down and successive-approximation offset trim of the output buffer.
`timescale 1us / 1us

module cal_ctrl #(
    parameter int WAIT_CYCLES  = 8,  // bias and reference settling
    parameter int KICK_CYCLES  = 6,  // share of WAIT with the reference kick on
    parameter int ARM_CYCLES   = 2,  // comparator settles on MID
    parameter int BIT_CYCLES   = 4,  // per trim bit, two of them for the dig synchroniser
    parameter int CLOSE_CYCLES = 2   // loop closed before ready
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dig,
    input  logic       pd,
    output logic [4:0] trim,
    output logic       cal,
    output logic       dig_en,
    output logic       kick,
    output logic       ready
);

  typedef enum logic [2:0] {
    WAIT,
    ARM,
    SEARCH,
    CLOSE,
    DONE,
    SETTLE
  } state_t;

  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam int SETTLE_CYCLES = ARM_CYCLES + 5 * BIT_CYCLES;  // as long as a search

  // SYNCHRONISERS
  logic [1:0] rst_pipe;
  logic [1:0] pd_pipe;
  logic [1:0] dig_pipe;
  logic       rst_sync_n;
  logic       pd_sync;
  logic       run_n;
  logic       dig_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};
  end

  assign rst_sync_n = rst_pipe[1];

  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_pipe <= 2'b11;
    else pd_pipe <= {pd_pipe[0], 1'b0};
  end

  assign pd_sync = pd_pipe[1];
  assign run_n   = rst_sync_n & ~pd_sync;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) dig_pipe <= 2'b00;
    else dig_pipe <= {dig_pipe[0], dig};
  end

  assign dig_sync = dig_pipe[1];

  // SEQUENCER
  // PD clears this group as rst_n does, so the outputs drop at once even with the clock stopped.
  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic       valid;  // a search has ended

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state  <= WAIT;
      count  <= '0;
      cal    <= 1'b0;
      dig_en <= 1'b0;
      kick   <= 1'b1;
      ready  <= 1'b0;
    end else begin
      count <= count + 5'd1;
      case (state)
        WAIT: begin
          if (count == 5'(KICK_CYCLES - 1)) kick <= 1'b0;
          if (count == 5'(WAIT_CYCLES - 1)) begin
            count <= '0;
            if (valid) begin
              state <= SETTLE;
            end else begin
              state  <= ARM;
              cal    <= 1'b1;
              dig_en <= 1'b1;
            end
          end
        end

        ARM: begin
          if (count == 5'(ARM_CYCLES - 1)) begin
            state <= SEARCH;
            count <= '0;
          end
        end

        SEARCH: begin
          if (count == 5'(BIT_CYCLES - 1)) begin
            count <= '0;
            if (bit_index == 3'd0) begin
              state  <= CLOSE;
              cal    <= 1'b0;
              dig_en <= 1'b0;
            end
          end
        end

        SETTLE: begin
          if (count == 5'(SETTLE_CYCLES - 1)) begin
            state <= CLOSE;
            count <= '0;
          end
        end

        CLOSE: begin
          if (count == 5'(CLOSE_CYCLES - 1)) begin
            state <= DONE;
            ready <= 1'b1;
          end
        end

        DONE: count <= count;

        default: state <= WAIT;
      endcase
    end
  end

  // TRIM SEARCH
  // Only rst_n clears this group, so the trim and valid outlive PD. Each decision is taken on a
  // strobe registered a cycle ahead rather than on the state: PD clears the state at any moment,
  // and a decision edge that met it could otherwise set valid beside a half-written trim. A PD that
  // comes after the last strobe lets the search end on the next edge, so the wake keeps that trim.
  logic [4:0] result;
  logic       decide;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      decide    <= 1'b0;
      bit_index <= 3'd4;
      result    <= '0;
      trim      <= TRIM_RESET;
      valid     <= 1'b0;
    end else begin
      decide <= state == SEARCH && count == 5'(BIT_CYCLES - 2);

      if (state == WAIT && count == 5'(WAIT_CYCLES - 1) && !valid) begin
        bit_index <= 3'd4;
        result    <= '0;
        trim      <= TRIM_RESET;
      end

      // The trial bit stays while DIG is high, since a higher code lowers the offset.
      if (decide) begin
        if (bit_index == 3'd0) begin
          result <= result | (dig_sync ? 5'b00001 : 5'b00000);
          trim   <= result | (dig_sync ? 5'b00001 : 5'b00000);
          valid  <= 1'b1;
        end else begin
          result    <= result | (dig_sync ? 5'(1 << bit_index) : 5'b00000);
          trim      <= result | (dig_sync ? 5'(1 << bit_index) : 5'b00000) | 5'(1 << (bit_index - 3'd1));
          bit_index <= bit_index - 3'd1;
        end
      end
    end
  end

endmodule
