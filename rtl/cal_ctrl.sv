// Start-up sequencer and successive-approximation offset trim of the output buffer.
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
    DONE
  } state_t;

  localparam logic [4:0] TRIM_RESET = 5'b10000;

  // SYNCHRONISERS
  logic [1:0] rst_pipe;
  logic [1:0] dig_pipe;
  logic       rst_sync_n;
  logic       dig_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_pipe <= 2'b00;
    else rst_pipe <= {rst_pipe[0], 1'b1};
  end

  assign rst_sync_n = rst_pipe[1];

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) dig_pipe <= 2'b00;
    else dig_pipe <= {dig_pipe[0], dig};
  end

  assign dig_sync = dig_pipe[1];

  // SEQUENCER
  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [4:0] result;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= 3'd4;
      result    <= '0;
      trim      <= TRIM_RESET;
      cal       <= 1'b0;
      dig_en    <= 1'b0;
      kick      <= 1'b1;
      ready     <= 1'b0;
    end else begin
      count <= count + 5'd1;
      case (state)
        WAIT: begin
          if (count == 5'(KICK_CYCLES - 1)) kick <= 1'b0;
          if (count == 5'(WAIT_CYCLES - 1)) begin
            state  <= ARM;
            count  <= '0;
            cal    <= 1'b1;
            dig_en <= 1'b1;
          end
        end

        ARM: begin
          if (count == 5'(ARM_CYCLES - 1)) begin
            state <= SEARCH;
            count <= '0;
            trim  <= TRIM_RESET;
          end
        end

        // The trial bit stays while DIG is high, since a higher code lowers the offset.
        SEARCH: begin
          if (count == 5'(BIT_CYCLES - 1)) begin
            count <= '0;
            if (bit_index == 3'd0) begin
              state  <= CLOSE;
              result <= result | (dig_sync ? 5'b00001 : 5'b00000);
              trim   <= result | (dig_sync ? 5'b00001 : 5'b00000);
              cal    <= 1'b0;
              dig_en <= 1'b0;
            end else begin
              result    <= result | (dig_sync ? 5'(1 << bit_index) : 5'b00000);
              trim      <= result | (dig_sync ? 5'(1 << bit_index) : 5'b00000) | 5'(1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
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

endmodule
