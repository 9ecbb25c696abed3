// -----------------------------------------------------------------------------
// calibration_sequencer.sv    start-up, band search, gain trim, release
// -----------------------------------------------------------------------------

module calibration_sequencer
  import pll_ctrl_pkg::*;
(
  input  logic                  clk_ref,
  input  logic                  rst_n,

  // commands
  input  logic                  start,
  input  logic                  clear,
  input  logic                  divider_written,
  input  logic                  manual,
  input  logic [2:0]            manual_band,
  input  logic [2:0]            manual_pump,

  // measurements
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  miscount,
  input  logic [2:0]            trim_code,
  input  logic                  trim_fault,

  // analog controls
  output logic                  en_bias,
  output logic                  en_ring,
  output logic                  en_pump,
  output logic                  en_force,
  output logic [1:0]            force_sel,
  output logic [2:0]            band,
  output logic [2:0]            pump,

  // results
  output logic                  tracking,
  output logic                  lock_enable,
  output logic                  lock_lost,
  output logic                  cal_error,
  output logic                  trim_error,
  output logic [COUNT_BITS-1:0] count_low,
  output logic [COUNT_BITS-1:0] count_high
);

  localparam int SYNC_LAG = 2;

  typedef logic [7:0]            timer_t;
  typedef logic [COUNT_BITS-1:0] count_t;

  // timer loads, one less than the wait
  // Counting waits run two cycles longer than the sequence waits, because the
  // count that reaches this logic was sampled 1.5 cycles before.
  localparam timer_t BIAS_TIMER   = timer_t'(BIAS_WAIT - 1);
  localparam timer_t RING_TIMER   = timer_t'(RING_WAIT - 1);
  localparam timer_t TAP_TIMER    = timer_t'(TAP_WAIT - 1);
  localparam timer_t BAND_SETTLE  = timer_t'(BAND_WAIT + SYNC_LAG - 1);
  localparam timer_t TAP_SETTLE   = timer_t'(TAP_WAIT + SYNC_LAG - 1);
  localparam timer_t SEARCH_TIMER = timer_t'(SEARCH_CYCLES - 1);
  localparam timer_t TRIM_TIMER   = timer_t'(TRIM_CYCLES - 1);

  // count targets
  localparam count_t SEARCH_TARGET = count_t'(SEARCH_CYCLES);
  localparam count_t TRIM_TARGET   = count_t'(TRIM_CYCLES);

  typedef enum logic [3:0] {
    IDLE,
    BIAS,
    RING,
    SETTLE,
    SEARCH_WAIT,
    SEARCH_COUNT,
    TRIM_WAIT,
    TRIM_COUNT,
    TRIM_DECIDE,
    CLOSE_WAIT,
    TRACK,
    HALT
  } state_t;

  state_t                state;
  timer_t                timer;
  logic                  timer_done;
  logic [1:0]            step;
  logic [2:0]            band_code;
  logic [2:0]            band_kept;
  logic [2:0]            pump_code;
  logic                  manual_active;
  count_t                window_start;
  count_t                window_count;
  logic                  window_done;      // observed by the testbench
  logic                  restart;

  // search bookkeeping
  logic [2:0]            pair_band;
  count_t                pair_count;
  logic                  pair_kept;
  logic                  slow_enough;
  logic [2:0]            trial_bit;
  logic [2:0]            next_kept;
  logic [2:0]            lower_band;
  count_t                lower_count;
  count_t                upper_count;
  logic [2:0]            chosen_band;

  // trim bookkeeping
  logic                  tap_high;
  logic                  moved;
  logic                  bracketed;
  logic                  move_up;
  logic                  at_edge;

  function automatic count_t distance(input count_t value);
    return value >= SEARCH_TARGET ? value - SEARCH_TARGET : SEARCH_TARGET - value;
  endfunction

  assign timer_done   = timer == '0;
  assign window_count = count - window_start;
  assign window_done  = timer_done && (state == SEARCH_COUNT || state == TRIM_COUNT);
  assign tracking     = state == TRACK;

  assign band = manual_active ? manual_band : band_code;
  assign pump = manual_active ? manual_pump : pump_code;

  assign restart = (divider_written && !(state == IDLE || state == BIAS || state == RING))
                || (tracking && miscount);

  // The lock detector stops on the edge that leaves TRACK, so that locked falls with en_pump.
  assign lock_enable = tracking && !start && !restart;

  // search decisions
  // The fourth window measures the band of the bracketing pair that the third one
  // did not, so the final comparison uses the last two windows.
  assign slow_enough = window_count <= SEARCH_TARGET;
  assign trial_bit   = band_code ^ band_kept;
  assign next_kept   = slow_enough ? band_code : band_kept;
  assign lower_band  = pair_kept ? pair_band  : band_code;
  assign lower_count = pair_kept ? pair_count : window_count;
  assign upper_count = pair_kept ? window_count : pair_count;

  always_comb begin
    if (lower_band == 3'd0 && lower_count > SEARCH_TARGET)
      chosen_band = 3'd0;
    else if (distance(upper_count) < distance(lower_count))
      chosen_band = lower_band + 1'b1;
    else
      chosen_band = lower_band;
  end

  // trim decisions
  assign bracketed = count_low <= TRIM_TARGET && count_high >= TRIM_TARGET;
  assign move_up   = count_high < TRIM_TARGET;
  assign at_edge   = move_up ? band_code == 3'd7 : band_code == 3'd0;

  // sequence
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      step          <= '0;
      band_code     <= '0;
      band_kept     <= '0;
      pump_code     <= '0;
      manual_active <= 1'b0;
      window_start  <= '0;
      pair_band     <= '0;
      pair_count    <= '0;
      pair_kept     <= 1'b0;
      tap_high      <= 1'b0;
      moved         <= 1'b0;
      count_low     <= '0;
      count_high    <= '0;
      en_bias       <= 1'b0;
      en_ring       <= 1'b0;
      en_pump       <= 1'b0;
      en_force      <= 1'b1;
      force_sel     <= TAP_MID;
      lock_lost     <= 1'b0;
      cal_error     <= 1'b0;
      trim_error    <= 1'b0;
    end else begin
      if (!timer_done)
        timer <= timer - 1'b1;

      if (clear)
        lock_lost <= 1'b0;

      if (start) begin
        state         <= BIAS;
        timer         <= BIAS_TIMER;
        en_bias       <= 1'b1;
        en_ring       <= 1'b0;
        en_pump       <= 1'b0;
        en_force      <= 1'b1;
        force_sel     <= TAP_MID;
        lock_lost     <= 1'b0;
        cal_error     <= 1'b0;
        trim_error    <= 1'b0;
        manual_active <= manual;
      end else if (restart) begin
        state         <= SETTLE;
        timer         <= TAP_TIMER;
        en_pump       <= 1'b0;
        en_force      <= 1'b1;
        force_sel     <= TAP_MID;
        cal_error     <= 1'b0;
        trim_error    <= 1'b0;
        manual_active <= manual;
        if (tracking && miscount)
          lock_lost <= 1'b1;
      end else begin
        case (state)

          // power-up
          BIAS:
            if (timer_done) begin
              state   <= RING;
              timer   <= RING_TIMER;
              en_ring <= 1'b1;
            end

          RING, SETTLE:
            if (timer_done) begin
              if (manual_active) begin
                state <= CLOSE_WAIT;
                timer <= TAP_TIMER;
              end else begin
                state     <= SEARCH_WAIT;
                timer     <= BAND_SETTLE;
                step      <= '0;
                band_kept <= '0;
                band_code <= 3'b100;
              end
            end

          // band search
          SEARCH_WAIT:
            if (timer_done) begin
              state        <= SEARCH_COUNT;
              timer        <= SEARCH_TIMER;
              window_start <= count;
            end

          SEARCH_COUNT:
            if (timer_done) begin
              state <= SEARCH_WAIT;
              timer <= BAND_SETTLE;
              step  <= step + 1'b1;

              if (step == 2'd3 || (step == 2'd2 && slow_enough && band_code == 3'd7)) begin
                band_code <= step == 2'd3 ? chosen_band : 3'd7;
                state     <= TRIM_WAIT;
                timer     <= TAP_SETTLE;
                force_sel <= TAP_LOW;
                tap_high  <= 1'b0;
                moved     <= 1'b0;
              end else if (step == 2'd2) begin
                pair_band  <= band_code;
                pair_count <= window_count;
                pair_kept  <= slow_enough;
                band_kept  <= next_kept;
                band_code  <= slow_enough ? band_code + 1'b1 : band_kept;
              end else begin
                band_kept  <= next_kept;
                band_code  <= next_kept | (trial_bit >> 1);
              end
            end

          // gain trim
          TRIM_WAIT:
            if (timer_done) begin
              state        <= TRIM_COUNT;
              timer        <= TRIM_TIMER;
              window_start <= count;
            end

          TRIM_COUNT:
            if (timer_done) begin
              if (!tap_high) begin
                count_low <= window_count;
                tap_high  <= 1'b1;
                force_sel <= TAP_HIGH;
                state     <= TRIM_WAIT;
                timer     <= TAP_SETTLE;
              end else begin
                count_high <= window_count;
                state      <= TRIM_DECIDE;
              end
            end

          TRIM_DECIDE:
            if (count_high <= count_low || (bracketed && trim_fault)) begin
              trim_error <= 1'b1;
              force_sel  <= TAP_MID;
              state      <= HALT;
            end else if (bracketed) begin
              pump_code <= trim_code;
              force_sel <= TAP_MID;
              state     <= CLOSE_WAIT;
              timer     <= TAP_TIMER;
            end else if (!moved && !at_edge) begin
              moved     <= 1'b1;
              band_code <= move_up ? band_code + 1'b1 : band_code - 1'b1;
              force_sel <= TAP_LOW;
              tap_high  <= 1'b0;
              state     <= TRIM_WAIT;
              timer     <= TAP_SETTLE;
            end else begin
              cal_error <= 1'b1;
              force_sel <= TAP_MID;
              state     <= HALT;
            end

          // loop release
          CLOSE_WAIT:
            if (timer_done) begin
              state    <= TRACK;
              en_force <= 1'b0;
              en_pump  <= 1'b1;
            end

          default: ;
        endcase
      end
    end

endmodule
