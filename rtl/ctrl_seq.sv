`timescale 1ps/1fs

// Start-up and calibration sequencer on ref_clk. It waits in IDLE after reset
// until CTRL.start, so software writes fref_code first. While locked it reads
// the vctrl window detector and steps the band towards the window's centre.
module ctrl_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        wd_seen,
  input  logic        fc_done,
  input  logic [11:0] fc_count,
  input  logic        bs_last,
  input  logic        bs_done,
  input  logic        bs_fail,
  input  logic [11:0] bs_count,
  input  logic        icp_done,
  input  logic        lock,
  input  logic [4:0]  bs_band,
  input  logic        trk_en,
  input  logic        vc_low,
  input  logic        vc_high,
  output logic [4:0]  band,
  output logic [5:0]  trk_steps,
  output logic        trk_dir,
  output logic        trk_stuck,
  output logic [3:0]  state_code,
  output logic        busy,
  output logic        en,
  output logic        pre,
  output logic [1:0]  pre_sel,
  output logic        pfd_en,
  output logic        cal_fail,
  output logic        wd_ack,
  output logic        fc_start,
  output logic        fc_abort,
  output logic        fc_long,
  output logic [3:0]  fc_settle,
  output logic        bs_init,
  output logic        bs_advance,
  output logic        icp_start,
  output logic        lock_enable,
  output logic [11:0] gain_d,
  output logic [11:0] gain_eff,
  output logic        gain_low
);

  localparam logic [7:0] BIAS_CYCLES = 8'd32;
  localparam logic [7:0] MID_CYCLES  = 8'd8;
  localparam logic [3:0] BAND_SETTLE = 4'd4;
  localparam logic [3:0] GAIN_SETTLE = 4'd8;
  localparam logic [11:0] BAND_TARGET = 12'd256;
  // Gain floor on twice the half-window difference: Kvco/f below 0.49 per volt on the
  // half that holds the lock point. The weakest half in use reads 152 (ss, wire 2).
  localparam logic [11:0] D_MIN = 12'd134;
  // 64 reference cycles of 16 ring periods
  localparam logic [11:0] MID_TARGET = 12'd1024;
  // codes counted a step: from band 15 at ss, 0 C with the passives at 0.8 the first
  // faster code is band 19 or 20
  localparam logic [2:0] TRK_REACH = 3'd5;

  localparam logic [1:0] TAP_LO  = 2'b00;
  localparam logic [1:0] TAP_MID = 2'b01;
  localparam logic [1:0] TAP_HI  = 2'b10;

  typedef enum logic [3:0] {
    IDLE     = 4'd0,
    BIAS     = 4'd1,
    BAND     = 4'd2,
    GAIN_MID = 4'd3,
    GAIN_TAP = 4'd4,
    GAIN_RET = 4'd5,
    CLOSE    = 4'd6,
    ACQUIRE  = 4'd7,
    LOCKED   = 4'd8,
    FAIL     = 4'd9,
    WDOG     = 4'd10,
    TRK_PRES = 4'd11,
    TRK_CAND = 4'd12
  } state_t;

  state_t      state, state_next;
  logic [7:0]  timer;
  logic [11:0] count_mid;
  logic [11:0] d_half;
  logic [11:0] d_now;
  logic        bs_edge, edge_miss, edge_chk;
  logic [11:0] d_eff;
  logic [9:0]  trk_timer;
  logic        seen_low, seen_high;
  logic        rd_low, rd_high;
  logic        want, want_up;
  logic        trk_own;
  logic [4:0]  trk_band, trk_home;
  logic [2:0]  trk_tries;
  logic        cand_beyond, cand_end, at_end;

  assign band = trk_own ? trk_band : bs_band;

  // one reading every 1024 cycles while locked; both thresholds at once read as neither
  assign rd_low  = trk_en && state == LOCKED && trk_timer == '1 && vc_low && !vc_high;
  assign rd_high = trk_en && state == LOCKED && trk_timer == '1 && vc_high && !vc_low;
  // vctrl high: the ring is slow, so the next faster band is wanted
  assign want    = (rd_low && seen_low) || (rd_high && seen_high);
  assign want_up = rd_high;
  assign at_end  = want_up ? band == 5'd31 : band == 5'd0;
  assign cand_beyond = trk_dir ? fc_count > count_mid : fc_count < count_mid;
  assign cand_end    = trk_tries == TRK_REACH || (trk_dir ? trk_band == 5'd31 : trk_band == 5'd0);

  // an end band off target on the side of its half window: the gain tap's count decides
  assign bs_edge   = (bs_band == 5'd0 && bs_count > BAND_TARGET) || (bs_band == 5'd31 && bs_count < BAND_TARGET);
  assign edge_miss = gain_low ? fc_count > MID_TARGET : fc_count < MID_TARGET;

  assign d_half = gain_low ? (count_mid > fc_count ? count_mid - fc_count : '0)
                           : (fc_count > count_mid ? fc_count - count_mid : '0);
  assign d_now  = d_half[11] ? 12'hfff : {d_half[10:0], 1'b0};

  gain_corr u_corr (.d(d_now), .mid(count_mid), .low(gain_low), .d_eff);

  always_comb begin
    state_next = state;
    if (stop) begin
      state_next = IDLE;
    end else if (start) begin
      state_next = BIAS;
    end else if (wd_seen && state != IDLE && state != FAIL && state != WDOG) begin
      state_next = WDOG;
    end else begin
      case (state)
        IDLE:     ;
        BIAS:     if (timer == '0) state_next = BAND;
        BAND:     if (bs_done && bs_fail && !bs_edge) state_next = FAIL;
                  else if (bs_done) state_next = GAIN_MID;
        GAIN_MID: if (fc_done) state_next = GAIN_TAP;
        GAIN_TAP: if (fc_done && (d_now < D_MIN || (edge_chk && edge_miss))) state_next = FAIL;
                  else if (fc_done) state_next = GAIN_RET;
        GAIN_RET: if (timer == '0 && icp_done) state_next = CLOSE;
        CLOSE:    state_next = ACQUIRE;
        ACQUIRE:  if (lock) state_next = LOCKED;
        LOCKED:   if (!lock) state_next = ACQUIRE;
                  else if (want && !at_end && !(trk_stuck && trk_dir == want_up)) state_next = TRK_PRES;
        TRK_PRES: if (fc_done) state_next = TRK_CAND;
        TRK_CAND: if (fc_done && cand_beyond) state_next = GAIN_TAP;
                  else if (fc_done && cand_end) state_next = CLOSE;
        FAIL:     ;
        WDOG:     if (!wd_seen) state_next = BIAS;
        default:  state_next = IDLE;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      count_mid   <= '0;
      gain_d      <= '0;
      gain_eff    <= '0;
      gain_low    <= 1'b0;
      edge_chk    <= 1'b0;
      en          <= 1'b0;
      pre         <= 1'b1;
      pre_sel     <= TAP_MID;
      pfd_en      <= 1'b0;
      cal_fail    <= 1'b0;
      wd_ack      <= 1'b0;
      fc_start    <= 1'b0;
      fc_abort    <= 1'b0;
      fc_long     <= 1'b0;
      fc_settle   <= BAND_SETTLE;
      bs_init     <= 1'b0;
      bs_advance  <= 1'b0;
      icp_start   <= 1'b0;
      lock_enable <= 1'b0;
      trk_timer   <= '0;
      seen_low    <= 1'b0;
      seen_high   <= 1'b0;
      trk_own     <= 1'b0;
      trk_band    <= '0;
      trk_home    <= '0;
      trk_tries   <= '0;
      trk_steps   <= '0;
      trk_dir     <= 1'b0;
      trk_stuck   <= 1'b0;
    end else begin
      state      <= state_next;
      fc_start   <= 1'b0;
      fc_abort   <= 1'b0;
      bs_init    <= 1'b0;
      bs_advance <= 1'b0;
      icp_start  <= 1'b0;
      if (timer != '0) timer <= timer - 8'd1;

      if (state_next != state || start) begin
        case (state_next)
          BIAS: begin
            timer     <= BIAS_CYCLES - 8'd1;
            fc_abort  <= 1'b1;
            bs_init   <= 1'b1;
            cal_fail  <= 1'b0;
            trk_own   <= 1'b0;
            trk_stuck <= 1'b0;
            trk_steps <= '0;
            trk_dir   <= 1'b0;
          end
          BAND: begin
            fc_start  <= 1'b1;
            fc_long   <= 1'b0;
            fc_settle <= BAND_SETTLE;
          end
          GAIN_MID, GAIN_TAP, TRK_PRES, TRK_CAND: begin
            fc_start  <= 1'b1;
            fc_long   <= 1'b1;
            fc_settle <= GAIN_SETTLE;
          end
          GAIN_RET: begin
            timer     <= MID_CYCLES - 8'd1;
            icp_start <= 1'b1;
          end
          FAIL:       cal_fail <= 1'b1;
          IDLE, WDOG: fc_abort <= 1'b1;
          default:    ;
        endcase
      end

      if (state == BAND && fc_done) begin
        bs_advance <= 1'b1;
        fc_start   <= !bs_last;
      end
      // lock point below mid: the kept band's mid count is above target
      if (state == BAND && state_next == GAIN_MID) gain_low <= bs_count > BAND_TARGET;
      if (state == BAND && state_next == GAIN_MID) edge_chk <= bs_fail;
      if (state == CLOSE) edge_chk <= 1'b0;
      if (state == GAIN_MID && fc_done) count_mid <= fc_count;
      if (state == GAIN_TAP && fc_done) begin
        gain_d   <= d_now;
        gain_eff <= d_eff;
      end

      trk_timer <= state == LOCKED ? trk_timer + 10'd1 : '0;
      if (state != LOCKED || (trk_timer == '1 && !rd_low && !rd_high)) begin
        seen_low  <= 1'b0;
        seen_high <= 1'b0;
      end else if (rd_low || rd_high) begin
        seen_low  <= rd_low;
        seen_high <= rd_high;
      end
      // at band 0 or 31 the loop stays locked and the flag is set
      if (state == LOCKED && state_next == LOCKED && want && at_end && !(trk_stuck && trk_dir == want_up)) begin
        trk_dir   <= want_up;
        trk_stuck <= 1'b1;
      end
      if (state == LOCKED && state_next == TRK_PRES) begin
        trk_dir   <= want_up;
        trk_home  <= band;
        trk_band  <= band;
        trk_own   <= 1'b1;
      end
      // the present band counted again: drift since the last count would reorder the codes
      if (state == TRK_PRES && state_next == TRK_CAND) begin
        count_mid <= fc_count;
        trk_band  <= trk_dir ? trk_band + 5'd1 : trk_band - 5'd1;
        trk_tries <= 3'd1;
      end
      // the first code beyond the present band in the wanted direction becomes the band
      if (state == TRK_CAND && state_next == GAIN_TAP) begin
        count_mid <= fc_count;
        gain_low  <= fc_count > MID_TARGET;
        trk_stuck <= 1'b0;
        if (trk_steps != '1) trk_steps <= trk_steps + 6'd1;
      end
      if (state == TRK_CAND && state_next == CLOSE) begin
        trk_band  <= trk_home;
        trk_stuck <= 1'b1;
      end
      if (state == TRK_CAND && state_next == TRK_CAND && fc_done) begin
        trk_band  <= trk_dir ? trk_band + 5'd1 : trk_band - 5'd1;
        trk_tries <= trk_tries + 3'd1;
        fc_start  <= 1'b1;
      end

      wd_ack      <= state_next == WDOG;
      en          <= state_next != IDLE;
      lock_enable <= state_next == ACQUIRE || state_next == LOCKED;
      pfd_en      <= state_next == CLOSE || state_next == ACQUIRE || state_next == LOCKED;
      pre         <= !(state_next == CLOSE || state_next == ACQUIRE || state_next == LOCKED);
      case (state_next)
        GAIN_TAP: pre_sel <= gain_low ? TAP_LO : TAP_HI;
        default:  pre_sel <= TAP_MID;
      endcase
    end
  end

  assign state_code = state;
  assign busy       = state != IDLE && state != ACQUIRE && state != LOCKED && state != FAIL;

endmodule
