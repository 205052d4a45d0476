// Start-up and relock sequencer. After reset it starts the bias and waits until two successive
// counts of the ring at a fixed band and code 128 agree, searches the band with the code held at
// 128, loads the integral with 128.0 and runs the acquisition gears, with lock detection over the
// last of them, then tracks and waits for lock. A relock request, a new N or a loss of lock (which lock_detect also reports when lock
// does not come) goes back to band search without a reset. The estimator runs from 2048 cycles
// after each lock, so every relock restarts its step-size ladder from the kept taps, and freeze
// still holds taps, g and 1/g.
module sequencer (
  input  logic       clk, rst_n,
  input  logic       enable,
  input  logic       relock,
  input  logic       manual_band,
  input  logic       search_done,
  input  logic       lock, loss,
  input  logic [9:0] count,
  output logic [3:0] state,
  output logic       bias_timed_out,
  output logic       bias_en,
  output logic       search_start,
  output logic       integral_load,
  output logic [3:0] gear,
  output logic       lock_enable,
  output logic       estimating
);

  localparam logic [3:0] Off = 4'd0, BiasStart = 4'd1, BandSearch = 4'd2, Acquire = 4'd3, Track = 4'd4;

  // Bias start counts the ring over windows of 64 cycles and ends on two successive counts within
  // one edge of each other. A ring at a constant frequency gives counts one apart whenever its edges
  // per window fall between two integers (52.5 alternates 52 and 53), so equal counts could wait for
  // ever on a settled ring. Within one passes a ring that moves by less than two edges a window,
  // 3.8% at 52 edges. A count under MinEdges is a ring that has not started (band 0 at code 128
  // and N = 20 gives 18 at ss_hot), and after BiasWindows windows (10.2 us) band search starts
  // anyway and status says so.
  localparam int BiasWindow  = 64;
  localparam int BiasWindows = 8;
  localparam int MinEdges    = 16;

  // Acquisition gears: both loop steps start shifted left by TopGear and halve every GearCycles
  // until gear 0, the tracking values. At gear 9 the proportional step is 62 codes at g = 1, and the
  // integral can travel about 120 codes before the gears run out. With 16 cycles a gear from gear 8
  // the integral could end the ladder 5 codes short of a lock code 10 codes from 128, and the
  // bang-bang loop then slipped cycles for up to 150 us (18 of 64 model seeds at N = 16, tt); from
  // gear 8 with 32 cycles a gear a lock code 32 codes away still slipped for up to 580 us at ss_hot.
  // The ladder takes 4.5 us. TopGear must be 3 to 11 and GearCycles 1 to 128.
  localparam int TopGear    = 9;
  localparam int GearCycles = 32;

  // Tracking starts at gear 2 and drops to gear 0 when lock asserts. Straight to gear 0, the
  // integral is left a few tenths of a code off after the ladder, against a tracking step of about
  // 0.1 code, and the slow return took cold start past 20 us in the model at N = 12.
  localparam int HoldGear = 2;

  // Lock detection runs over the ladder's last four gears, so that its two windows can end as
  // tracking begins. The loop holds its phase from gear 6 on (a proportional step of 8 codes),
  // and a window that is not yet good only costs the lock flag one window.
  localparam int LockGear = 6;

  // The estimator starts 2048 cycles (41 us) after lock. The loop is still settling from the
  // gears before that, and its high-pass states still hold their swings, which can drive a tap
  // to its rail at the first step size.
  localparam int EstimatorDelay = 2048;

  logic [6:0]  timer;
  logic        locked_once;
  logic [11:0] settle;
  logic [9:0]  window_start, edges, last_edges, difference;
  logic [2:0]  windows;
  logic        agree;

  assign edges      = count - window_start;
  assign difference = edges - last_edges;
  assign agree      = windows != '0 && edges >= 10'(MinEdges) && last_edges >= 10'(MinEdges) &&
                      (difference == 10'd0 || difference == 10'd1 || difference == 10'h3FF);

  assign integral_load = state == Off || state == BiasStart || state == BandSearch;
  assign lock_enable   = state == Track || (state == Acquire && gear <= 4'(LockGear));

  // registered, since it leaves the logic for the bias
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bias_en <= 1'b0;
    else
      bias_en <= state != Off;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= Off;
      timer          <= '0;
      gear           <= '0;
      search_start   <= 1'b0;
      estimating     <= 1'b0;
      locked_once    <= 1'b0;
      settle         <= '0;
      window_start   <= '0;
      last_edges     <= '0;
      windows        <= '0;
      bias_timed_out <= 1'b0;
    end else begin
      search_start <= 1'b0;
      timer        <= timer + 7'd1;

      if (state != Track) begin
        locked_once <= 1'b0;
        settle      <= '0;
      end

      if (!enable) begin
        state      <= Off;
        gear       <= '0;
        estimating <= 1'b0;

      end else if ((relock || loss) && state != Off && state != BiasStart) begin
        state        <= BandSearch;
        gear         <= '0;
        estimating   <= 1'b0;
        search_start <= !manual_band;

      end else case (state)
        Off: begin
          state          <= BiasStart;
          timer          <= '0;
          window_start   <= count;
          windows        <= '0;
          bias_timed_out <= 1'b0;
        end

        BiasStart:
          if (timer == 7'(BiasWindow - 1)) begin
            timer        <= '0;
            window_start <= count;
            last_edges   <= edges;
            windows      <= windows + 3'd1;
            if (agree || windows == 3'(BiasWindows - 1)) begin
              state          <= BandSearch;
              search_start   <= !manual_band;
              bias_timed_out <= !agree;
            end
          end

        BandSearch:
          if ((search_done || manual_band) && !search_start) begin
            state <= Acquire;
            gear  <= 4'(TopGear);
            timer <= '0;
          end

        Acquire:
          if (timer == 7'(GearCycles - 1)) begin
            timer <= '0;
            gear  <= gear - 4'd1;
            if (gear == 4'(HoldGear + 1))
              state <= Track;
          end

        Track: begin
          if (lock) begin
            locked_once <= 1'b1;
            gear        <= '0;
          end
          if (locked_once && !estimating) begin
            settle <= settle + 12'd1;
            if (settle == 12'(EstimatorDelay - 1))
              estimating <= 1'b1;
          end
        end

        default: state <= Off;
      endcase
    end

endmodule
