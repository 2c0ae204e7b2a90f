// Ardenz conversion control

module ardenz_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dout,
  output logic       en,
  output logic       clka,
  output logic       rst1,
  output logic       rst2,
  output logic [4:0] code,
  output logic       guard,
  output logic       fine,
  output logic       pre,
  output logic       dbit,
  output logic       dtag,
  output logic       busy,
  output logic [4:0]  k_lo,
  output logic [13:0] fine_sum
);

  localparam logic [7:0] WakeLast = 8'd4;
  localparam logic [7:0] FineLast = 8'd127;

  typedef enum logic [2:0] {
    Idle,
    Wake,
    Search,
    Guard,
    Reset,
    Fine,
    Last
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic [2:0] step;
  logic [4:0] result;
  logic       second;
  logic       decision;
  logic       clock_on;
  logic [7:0] ones;

  // Sequence on rising edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= Idle;
      count  <= '0;
      step   <= '0;
      result <= '0;
      second <= 1'b0;
      en     <= 1'b0;
      rst1   <= 1'b0;
      rst2   <= 1'b0;
      code   <= '0;
      guard  <= 1'b0;
      fine   <= 1'b0;
      k_lo     <= '0;
      fine_sum <= '0;
      ones     <= '0;
    end else begin
      case (state)
        Idle: begin
          if (start) begin
            state <= Wake;
            en    <= 1'b1;
            count <= '0;
            k_lo     <= '0;
            fine_sum <= '0;
            ones     <= '0;
          end
        end

        Wake: begin
          count <= count + 1'b1;
          if (count == WakeLast) begin
            state  <= Search;
            step   <= '0;
            second <= 1'b0;
            result <= '0;
            code   <= 5'b10000;
            rst1   <= 1'b1;
            rst2   <= 1'b1;
          end
        end

        // Five SAR steps of two periods, MSB first
        Search: begin
          second <= ~second;
          if (second) begin
            step <= step + 1'b1;
            if (step == 3'd4) begin
              state  <= Guard;
              result <= {result[4:1], decision};
              code   <= {result[4:1], decision};
              guard  <= 1'b1;
            end else begin
              result <= result | ({4'b0, decision} << (3'd4 - step));
              code   <= result | ({4'b0, decision} << (3'd4 - step)) | (5'b01000 >> step);
            end
          end
        end

        // Guard step: compare with n + 0.5
        Guard: begin
          second <= ~second;
          if (second) begin
            state <= Reset;
            guard <= 1'b0;
            if (!decision && result != 5'd0) begin
              code <= result - 1'b1;
              k_lo <= result - 1'b1;
            end else begin
              k_lo <= result;
            end
          end
        end

        Reset: begin
          state <= Fine;
          rst1  <= 1'b0;
          rst2  <= 1'b0;
          fine  <= 1'b1;
          count <= '0;
        end

        // Decimate d0 to d127 as a running sum of the ones count, which weighs
        // dj by 128 - j. The register holds dj here because it was read on the
        // falling edge of the same period, so d128 from Last is never added.
        Fine: begin
          ones     <= ones + {7'b0, decision};
          fine_sum <= fine_sum + {6'b0, ones} + {13'b0, decision};
          count <= count + 1'b1;
          if (count == FineLast)
            state <= Last;
        end

        Last: begin
          state <= Idle;
          en    <= 1'b0;
          fine  <= 1'b0;
          code  <= '0;
        end

        default: state <= Idle;
      endcase
    end
  end

  // Decisions read on falling edges
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= 1'b0;
      dbit     <= 1'b0;
      dtag     <= 1'b0;
      clock_on <= 1'b0;
    end else begin
      if (((state == Search || state == Guard) && second) || state == Fine || state == Last) begin
        decision <= dout;
        dbit     <= dout;
        dtag     <= ~dtag;
      end
      clock_on <= (state == Wake && count == WakeLast) ||
                  (state != Idle && state != Wake && state != Last);
    end
  end

  // Analog clock runs only between the wake-up wait and the last period
  assign clka = clk & clock_on;

  // Hold the integrators in precharge whenever the analog clock is off
  assign pre = ~clock_on;
  assign busy = state != Idle;

endmodule
