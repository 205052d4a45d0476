// Band search by frequency count with the DAC code held at mid-range. Successive approximation
// tries each band bit from the top, dropping it when the divider counts more edges than the
// window has reference cycles (band 31 is the fastest ring), on windows of 16 to 32 cycles. A
// short count can take a band up to one count fast for a slow one, so the result is then counted
// over 64 cycles and we walk one band at a time towards the target, keeping the nearest band seen.
// A search usually takes 272 cycles (5.4 us), and at most 340. A search that ends on band 31
// still counting slow, or on band 0 still counting fast, says so, because the lock code then lies
// far from 128 (at ss_hot, 125 C, N = 20 needs code 205 of band 31).
module band_search #(
  parameter int WIDTH = 10
) (
  input  logic             clk, rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] count,
  output logic [4:0]       band,
  output logic             done,
  output logic             slow_end, fast_end
);

  // Four cycles after a band change pass before a window opens, which covers the
  // synchroniser's delay and the ring's settling. The first window waits eight, because on a
  // relock the code has just moved from the lock point to 128 and the RC filter is settling.
  localparam int SettleCycles      = 4;
  localparam int FirstSettleCycles = 8;
  localparam int WalkWindow        = 64;
  localparam int WalkSteps         = 4;

  // window length of each step: bits 4 to 0, then the walk
  function automatic logic [6:0] window_of(input logic [3:0] step);
    case (step)
      4'd0, 4'd1, 4'd2: return 7'd16;
      4'd3, 4'd4:       return 7'd32;
      default:          return 7'(WalkWindow);
    endcase
  endfunction

  typedef enum logic [1:0] {Idle, Settle, Measure} phase_t;

  phase_t           phase;
  logic [3:0]       step;
  logic [6:0]       timer, window;
  logic [WIDTH-1:0] start_count, edges, miss;
  logic             too_fast, too_slow;
  logic             walk_down;
  logic [4:0]       best_band;
  logic [WIDTH-1:0] best_miss;
  logic             nearer, more_ahead, walk_last;

  assign window   = window_of(step);
  assign edges    = count - start_count;
  assign too_fast = edges > WIDTH'(window);
  assign too_slow = edges < WIDTH'(window);
  assign miss     = too_fast ? edges - WIDTH'(WalkWindow) : WIDTH'(WalkWindow) - edges;

  // walk: the band just counted is nearer than the best so far, and a further band lies the same way
  assign nearer     = miss < best_miss;
  assign more_ahead = walk_down ? (too_fast && band != 5'd0) : (too_slow && band != 5'd31);
  assign walk_last  = step == 4'(5 + WalkSteps - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= Idle;
      step        <= '0;
      timer       <= '0;
      start_count <= '0;
      band        <= 5'd16;
      walk_down   <= 1'b0;
      best_band   <= 5'd16;
      best_miss   <= '0;
      done        <= 1'b0;
      slow_end    <= 1'b0;
      fast_end    <= 1'b0;
    end else begin
      done <= 1'b0;

      // a start restarts a search under way
      if (start) begin
        band     <= 5'b10000;
        step     <= '0;
        timer    <= '0;
        phase    <= Settle;
        slow_end <= 1'b0;
        fast_end <= 1'b0;
      end else case (phase)
        Idle: ;

        Settle: begin
          timer <= timer + 7'd1;
          if (timer == ((step == 4'd0) ? 7'(FirstSettleCycles - 1) : 7'(SettleCycles - 1))) begin
            start_count <= count;
            timer       <= '0;
            phase       <= Measure;
          end
        end

        Measure: begin
          timer <= timer + 7'd1;
          if (timer == window - 7'd1) begin
            timer <= '0;
            phase <= Settle;
            step  <= step + 4'd1;

            // successive approximation on bit 4 - step
            if (step < 4'd4)
              band <= (too_fast ? band & ~(5'b10000 >> step) : band) | (5'b01000 >> step);
            else if (step == 4'd4)
              band <= too_fast ? band & 5'b11110 : band;

            // first walk count: done when exact, else head for the target
            else if (step == 4'd5) begin
              best_band <= band;
              best_miss <= miss;
              walk_down <= too_fast;
              if (!too_fast && !too_slow || (too_fast && band == 5'd0) || (too_slow && band == 5'd31)) begin
                phase    <= Idle;
                done     <= 1'b1;
                slow_end <= too_slow && band == 5'd31;
                fast_end <= too_fast && band == 5'd0;
              end else
                band <= too_fast ? band - 5'd1 : band + 5'd1;

            // further counts: keep the nearest, stop once past the target
            end else begin
              if (nearer) begin
                best_band <= band;
                best_miss <= miss;
              end
              if (nearer && more_ahead && !walk_last)
                band <= walk_down ? band - 5'd1 : band + 5'd1;
              else begin
                band     <= nearer ? band : best_band;
                phase    <= Idle;
                done     <= 1'b1;
                slow_end <= nearer && too_slow && band == 5'd31;
                fast_end <= nearer && too_fast && band == 5'd0;
              end
            end
          end
        end

        default: phase <= Idle;
      endcase
    end

endmodule
