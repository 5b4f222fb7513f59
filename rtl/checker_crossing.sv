// ---------------------------------------------------------------------------
// checker_crossing.sv  checker commands and status across the clocks
// ---------------------------------------------------------------------------
`default_nettype none

module checker_crossing (
  // ref_clk side
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic        restart_request,
  input  logic        clear_request,
  output logic        synced,
  output logic [15:0] errors,

  // rx_clk side
  input  logic        rx_clk,
  input  logic        rx_reset_n,
  input  logic        checker_synced,
  input  logic [15:0] checker_errors,
  output logic        checker_restart,
  output logic        checker_clear
);

  typedef enum logic [1:0] {
    SNAPSHOT = 2'd0,
    CLEAR    = 2'd1,
    RESTART  = 2'd2
  } command_t;

  // =========================================================================
  // ref_clk side
  // =========================================================================

  // One request is in flight at a time. The command and the answer are
  // bundled data, held stable from before their toggle is sampled until the
  // next toggle, so only the toggles pass through synchronisers.
  logic     request;
  command_t command;
  logic     outstanding;
  logic     restart_pending;
  logic     clear_pending;
  logic     answer_meta;
  logic     answer_sync;

  logic        rx_answer;
  logic        rx_answer_synced;
  logic [15:0] rx_answer_errors;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      answer_meta <= 1'b0;
      answer_sync <= 1'b0;
    end else begin
      answer_meta <= rx_answer;
      answer_sync <= answer_meta;
    end

  // Requests, answers and the status copy
  // An answer that arrives while a restart or clear waits to be sent was
  // taken before it, so it is dropped.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      request         <= 1'b0;
      command         <= SNAPSHOT;
      outstanding     <= 1'b0;
      restart_pending <= 1'b0;
      clear_pending   <= 1'b0;
      synced          <= 1'b0;
      errors          <= '0;
    end else if (hold) begin
      request         <= 1'b0;
      command         <= SNAPSHOT;
      outstanding     <= 1'b0;
      restart_pending <= 1'b0;
      clear_pending   <= 1'b0;
      synced          <= 1'b0;
      if (clear_request) errors <= '0;
    end else begin
      if (outstanding) begin
        if (answer_sync == request) begin
          outstanding <= 1'b0;
          if (!restart_pending && !clear_pending) begin
            synced <= rx_answer_synced;
            errors <= rx_answer_errors;
          end
        end
      end else begin
        request     <= !request;
        outstanding <= 1'b1;
        if (restart_pending) begin
          command         <= RESTART;
          restart_pending <= 1'b0;
          clear_pending   <= 1'b0;
        end else if (clear_pending) begin
          command       <= CLEAR;
          clear_pending <= 1'b0;
        end else begin
          command <= SNAPSHOT;
        end
      end

      if (clear_request) begin
        clear_pending <= 1'b1;
        errors        <= '0;
      end
      if (restart_request) begin
        restart_pending <= 1'b1;
        synced          <= 1'b0;
        errors          <= '0;
      end
    end

  // =========================================================================
  // rx_clk side
  // =========================================================================

  logic request_meta;
  logic request_sync;
  logic serve;

  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
    end

  assign serve           = request_sync != rx_answer;
  assign checker_restart = serve && command == RESTART;
  assign checker_clear   = serve && command == CLEAR;

  // Answer with the status as it stands after the command
  always_ff @(posedge rx_clk or negedge rx_reset_n)
    if (!rx_reset_n) begin
      rx_answer        <= 1'b0;
      rx_answer_synced <= 1'b0;
      rx_answer_errors <= '0;
    end else if (serve) begin
      rx_answer        <= request_sync;
      rx_answer_synced <= checker_synced && !checker_restart;
      rx_answer_errors <= (checker_restart || checker_clear) ? '0 : checker_errors;
    end

endmodule

`default_nettype wire
