// ----------------------------------------------------------------------------
// pc_search.sv  trim search on the oscillator's own clock
// ----------------------------------------------------------------------------
module pc_search #(
  parameter int TARGET     = 2000,
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  win,
  output logic [6:0]            code,
  output logic [COUNT_BITS-1:0] count,
  output logic                  done,
  output logic                  too_slow,
  output logic                  too_fast
);

  localparam logic [COUNT_BITS-1:0] FULL     = '1;
  localparam logic [COUNT_BITS-1:0] GOAL     = COUNT_BITS'(TARGET);
  localparam logic [COUNT_BITS:0]   TWICE    = (COUNT_BITS + 1)'(2 * TARGET);
  localparam logic [6:0]            LAST     = 7'd127;
  localparam logic [COUNT_BITS-1:0] SHORTEST = COUNT_BITS'(TARGET / 4);

  typedef enum logic [1:0] {IDLE, SETTLE, ARMED, COUNTING} state_t;

  // ---------------------------------------------------------------- reset
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // ---------------------------------------------------------------- synchronisers
  // start is carried inverted, so that reset reads it as high: a start held
  // high through reset launches no search, only a later rising edge does.
  logic win_meta, win_sync;
  logic start_low_meta, start_low_sync, start_was_low;
  logic launch;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      win_meta       <= 1'b0;
      win_sync       <= 1'b0;
      start_low_meta <= 1'b0;
      start_low_sync <= 1'b0;
      start_was_low  <= 1'b0;
    end else begin
      win_meta       <= win;
      win_sync       <= win_meta;
      start_low_meta <= !start;
      start_low_sync <= start_low_meta;
      start_was_low  <= start_low_sync;
    end

  assign launch = start_was_low && !start_low_sync;

  // ---------------------------------------------------------------- search state
  state_t                  state;
  logic [2:0]              trial_bit;
  logic                    zero_check;
  logic [COUNT_BITS-1:0]   counter;
  logic [COUNT_BITS-1:0]   lower_count;
  logic [COUNT_BITS-1:0]   upper_count;

  // ---------------------------------------------------------------- trial decision
  // The result r of the SAR always counted at or above the goal and r + 1
  // below it, and r + 1 is the last cleared trial. The bracketing pair is
  // therefore measured already, except r = 0, which no trial sets, and
  // r = 127, which has no upper neighbour.
  logic                    kept;
  logic [6:0]              result;
  logic [COUNT_BITS-1:0]   lower_next, upper_next;
  logic [COUNT_BITS:0]     pair_sum;
  logic                    upper_nearer;

  always_comb begin
    kept         = counter >= GOAL;
    result       = kept ? code : code & ~(7'd1 << trial_bit);
    lower_next   = kept ? counter : lower_count;
    upper_next   = kept ? upper_count : counter;
    pair_sum     = {1'b0, lower_next} + {1'b0, upper_next};
    upper_nearer = pair_sum > TWICE;
  end

  // ---------------------------------------------------------------- search
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      trial_bit   <= 3'd0;
      zero_check  <= 1'b0;
      counter     <= '0;
      lower_count <= '0;
      upper_count <= '0;
      code        <= 7'd0;
      count       <= '0;
      done        <= 1'b0;
      too_slow    <= 1'b0;
      too_fast    <= 1'b0;
    end else if (launch) begin
      state       <= SETTLE;
      trial_bit   <= 3'd6;
      zero_check  <= 1'b0;
      code        <= 7'd64;
      count       <= '0;
      done        <= 1'b0;
      too_slow    <= 1'b0;
      too_fast    <= 1'b0;
    end else begin
      case (state)
        // a window already running at the code change is not counted
        SETTLE:
          if (!win_sync) state <= ARMED;

        ARMED:
          if (win_sync) begin
            counter <= COUNT_BITS'(1);
            state   <= COUNTING;
          end

        // A window shorter than a quarter of the target is a glitch on win:
        // it is dropped and the same code waits for the next window.
        COUNTING:
          if (win_sync) begin
            if (counter != FULL) counter <= counter + 1'b1;
          end else if (counter < SHORTEST) begin
            state <= ARMED;
          end else if (zero_check) begin
            state <= IDLE;
            done  <= 1'b1;
            if (counter < GOAL) begin
              too_slow <= 1'b1;
              count    <= counter;
            end else if ({1'b0, counter} + {1'b0, upper_count} > TWICE) begin
              code  <= 7'd1;
              count <= upper_count;
            end else begin
              count <= counter;
            end
          end else begin
            lower_count <= lower_next;
            upper_count <= upper_next;
            if (trial_bit != 3'd0) begin
              trial_bit <= trial_bit - 1'b1;
              code      <= result | (7'd1 << (trial_bit - 1'b1));
              state     <= SETTLE;
            end else if (result == 7'd0) begin
              zero_check <= 1'b1;
              code       <= 7'd0;
              state      <= SETTLE;
            end else if (result == LAST) begin
              code     <= LAST;
              count    <= lower_next;
              too_fast <= lower_next > GOAL;
              done     <= 1'b1;
              state    <= IDLE;
            end else begin
              code  <= upper_nearer ? result + 1'b1 : result;
              count <= upper_nearer ? upper_next : lower_next;
              done  <= 1'b1;
              state <= IDLE;
            end
          end

        default: ;
      endcase
    end

endmodule
