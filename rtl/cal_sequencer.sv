// ----------------------------------------------------------------------------------------------------
// cal_sequencer: start-up calibration sequencer of the Leotrim SAR ADC
// ----------------------------------------------------------------------------------------------------
//
// After reset it trims the comparator offset (7-step binary search at zero input), then
// calibrates the bank of each upper capacitor k = 5, 6, 7, 8, 9 (MSB-4 up to the MSB): capacitor k
// against everything below it plus the dummy, full VREF swing, searched twice with the CDAC halves
// exchanged (SIDE = 0 gives a, SIDE = 1 gives b); the bank keeps round((a + b - 1) / 2), a tie
// rounded towards 4, clipped to 0..7.
//
// The only clock is STEP (rising edge): the analog SAR loop gives one STEP per comparison, and DLAT
// is the decision of the comparison that the previous pattern set up (1 = V(top_n) > V(top_p)).
// Every STEP that starts a new comparison registers the new pattern and toggles ACK together.
//
// One input vector and one output vector, because ngspice's vlnggen reorders scalar ports.
//   in_vec  = {RST_N, CAL_SKIP, STEP, DLAT}
//   out_vec = {PHASE[1:0], ACK, CAL_ERR, CAL_DONE, SIDE, OK[9:5], TK[9:5], TRIM[6:0],
//              CAL9, CAL8, CAL7, CAL6, CAL5}                      (CALk = 3-bit bank code)
// TRIM is the comparator's sign-magnitude code of the search code T (offset binary, zero trim at 64):
//   TRIM[6] = T[6];  TRIM[5:0] = T[6] ? T[5:0] : min(64 - T, 63)
// so the trim acts as (T - 64) trim steps for T = 1..127; T = 0 acts as T = 1 (the search's rail).
module cal_sequencer (
    input  logic [3:0]  in_vec,
    output logic [37:0] out_vec
);

  // ---- Inputs
  logic rst_n, cal_skip, step, dlat;
  assign rst_n    = in_vec[3];
  assign cal_skip = in_vec[2];
  assign step     = in_vec[1];
  assign dlat     = in_vec[0];

  // ---- Encodings
  localparam logic [1:0] PH_IDLE = 2'd0;  // reset, waiting for the first STEP
  localparam logic [1:0] PH_TRIM = 2'd1;  // comparator trim search
  localparam logic [1:0] PH_BANK = 2'd2;  // bank searches
  localparam logic [1:0] PH_DONE = 2'd3;  // calibration finished (or skipped)

  localparam logic [2:0] BANK_NOMINAL = 3'b100;   // 2 units: the design value of every bank
  localparam logic [6:0] TRIM_ZERO    = 7'b1000000; // 64 = zero trim

  // ---- State (every flop is reset by RST_N)
  logic [1:0]  phase_q;
  logic [6:0]  trim_q;        // trim code under test (decided bits, tentative bit, zeros below)
  logic [2:0]  tbit_q;        // trim bit under test, 6 down to 0
  logic [2:0]  kidx_q;        // capacitor under test: 0..4 for k = 5..9
  logic        side_q;        // 0: first search (a), 1: exchanged search (b)
  logic [2:0]  code_q;        // bank code under test
  logic [3:0]  a_q;           // result of the SIDE = 0 search, 0..8
  logic [4:0][2:0] bank_q;    // bank codes, index 0..4 for k = 5..9
  logic        err_q;
  logic        ack_q;

  // ---- Rounding rule: bank = round((a + b - 1) / 2), a tie (x.5) rounded towards 4, clipped 0..7.
  function automatic logic [2:0] bank_code(input logic [3:0] a, input logic [3:0] b);
    logic [4:0] s;      // a + b, 0..16
    logic [4:0] c;
    s = {1'b0, a} + {1'b0, b};
    if (s[0])                 c = (s - 5'd1) >> 1;   // a + b - 1 even: exact
    else if (s <= 5'd8)       c = s >> 1;            // x.5 below 4: round up, towards 4
    else                      c = (s >> 1) - 5'd1;   // x.5 above 4: round down, towards 4
    if (c > 5'd7)             c = 5'd7;
    bank_code = c[2:0];
  endfunction

  // ---- Decisions of the comparison that the present pattern set up
  logic       expect_pol;     // DLAT expected at code 000: 1 for SIDE = 0, 0 for SIDE = 1
  logic       flipped;        // DLAT left the expected polarity at this code
  logic       search_end;     // this STEP ends the present bank search
  logic [3:0] result;         // a or b of the search that ends now
  assign expect_pol = ~side_q;
  assign flipped    = (dlat != expect_pol);
  assign search_end = flipped || (code_q == 3'd7);
  assign result     = flipped ? {1'b0, code_q} : 4'd8;

  // Bank code and error flag when the SIDE = 1 search ends (a in a_q, b = result).
  logic [2:0] bank_new;
  logic       err_new;
  assign bank_new = bank_code(a_q, result);
  assign err_new  = (a_q == 4'd0) || (a_q == 4'd8) || (result == 4'd0) || (result == 4'd8);

  // Trim: a positive decision at zero input means the trim is too high, so the bit under test
  // is cleared; then the next bit down is set tentatively.
  logic [6:0] trim_decided, trim_next;
  logic       trim_sat;       // the search ended on a rail: the offset may lie beyond the trim's range
  assign trim_sat = (trim_decided == 7'd0) || (trim_decided == 7'd127);
  always_comb begin
    trim_decided = trim_q;
    if (dlat) trim_decided[tbit_q] = 1'b0;
    trim_next = trim_decided;
    if (tbit_q != 3'd0) trim_next[tbit_q - 3'd1] = 1'b1;
  end

`ifdef VERILATOR
  // The Verilator model sees edges only: an RST_N that is low from time 0 (power-up) has no falling edge
  // there, and the registers would start at 0 instead of their reset values. The product holds
  // RST_N low at power-up, so the Verilator model (ngspice d_cosim) starts in the reset state.
  // Simulation only; Icarus and synthesis see the plain asynchronous reset below.
  initial begin
    phase_q = PH_IDLE;
    trim_q  = TRIM_ZERO;
    tbit_q  = 3'd6;
    kidx_q  = 3'd0;
    side_q  = 1'b0;
    code_q  = 3'd0;
    a_q     = 4'd0;
    bank_q  = {5{BANK_NOMINAL}};
    err_q   = 1'b0;
    ack_q   = 1'b0;
  end
`endif

  always_ff @(posedge step or negedge rst_n) begin
    if (!rst_n) begin
      phase_q <= PH_IDLE;
      trim_q  <= TRIM_ZERO;
      tbit_q  <= 3'd6;
      kidx_q  <= 3'd0;
      side_q  <= 1'b0;
      code_q  <= 3'd0;
      a_q     <= 4'd0;
      bank_q  <= {5{BANK_NOMINAL}};
      err_q   <= 1'b0;
      ack_q   <= 1'b0;
    end else begin
      case (phase_q)
        PH_IDLE: begin
          if (cal_skip) begin
            phase_q <= PH_DONE;                 // nominal banks, zero trim, no comparison
          end else begin
            phase_q <= PH_TRIM;                 // first comparison: TRIM = 100000 at zero input
            trim_q  <= TRIM_ZERO;
            tbit_q  <= 3'd6;
            ack_q   <= ~ack_q;
          end
        end

        PH_TRIM: begin
          if (tbit_q != 3'd0) begin
            trim_q <= trim_next;                // bit decided, next bit tentatively set
            tbit_q <= tbit_q - 3'd1;
          end else begin
            trim_q  <= trim_decided;            // trim final; first bank comparison starts
            if (trim_sat) err_q <= 1'b1;        // a saturated trim search is reported too
`ifndef SYNTHESIS
            $display("CALSEQ trim=%0d sat=%0d", trim_decided, trim_sat);
`endif
            phase_q <= PH_BANK;
            kidx_q  <= 3'd0;
            side_q  <= 1'b0;
            code_q  <= 3'd0;
          end
          ack_q <= ~ack_q;
        end

        PH_BANK: begin
          if (!search_end) begin
            code_q <= code_q + 3'd1;            // next code, next comparison
            ack_q  <= ~ack_q;
          end else if (!side_q) begin
            a_q    <= result;                   // a found; exchanged search from 000
            side_q <= 1'b1;
            code_q <= 3'd0;
            ack_q  <= ~ack_q;
          end else begin
            bank_q[kidx_q] <= bank_new;         // b found: the bank keeps its code
            if (err_new) err_q <= 1'b1;
`ifndef SYNTHESIS
            $display("CALSEQ bank=%0d a=%0d b=%0d code=%0d err=%0d",
                     int'(kidx_q) + 5, a_q, result, bank_new, err_new);
`endif
            side_q <= 1'b0;
            code_q <= 3'd0;
            if (kidx_q == 3'd4) begin
              phase_q <= PH_DONE;               // MSB done: no more comparisons
`ifndef SYNTHESIS
              $display("CALSEQ done err=%0d", err_q | err_new);
`endif
            end else begin
              kidx_q <= kidx_q + 3'd1;          // next capacitor up, SIDE = 0, code 000
              ack_q  <= ~ack_q;
            end
          end
        end

        default: ;                              // PH_DONE: hold
      endcase
    end
  end

  // ---- Outputs: decoded from registers only (no path from DLAT or CAL_SKIP to an output).
  logic [4:0][2:0] cal_out;
  logic [4:0] tk, ok;
  logic       testing;
  assign testing = (phase_q == PH_BANK);

  always_comb begin
    for (int i = 0; i < 5; i++) begin
      if (testing && (3'(i) == kidx_q))     cal_out[i] = code_q;        // bank under test
      else if (testing && (3'(i) > kidx_q)) cal_out[i] = BANK_NOMINAL;  // banks above: 100
      else                                  cal_out[i] = bank_q[i];     // final (or reset) code
      tk[i] = testing && (3'(i) <= kidx_q);
      ok[i] = testing && (3'(i) == kidx_q);
    end
  end

  assign out_vec[2:0]   = cal_out[0];                  // CAL5 (14 units)
  assign out_vec[5:3]   = cal_out[1];                  // CAL6 (30)
  assign out_vec[8:6]   = cal_out[2];                  // CAL7 (62)
  assign out_vec[11:9]  = cal_out[3];                  // CAL8 (126)
  assign out_vec[14:12] = cal_out[4];                  // CAL9 (254, MSB)
  // ---- Trim code for the comparator: sign-magnitude of trim_q - 64, the magnitude clamped to 63.
  logic [5:0] trim_neg;        // 64 - trim_q for trim_q = 1..63 (6-bit negation)
  logic [6:0] trim_sm;
  assign trim_neg = 6'd0 - trim_q[5:0];
  always_comb begin
    if (trim_q[6])              trim_sm = {1'b1, trim_q[5:0]};
    else if (trim_q == 7'd0)    trim_sm = {1'b0, 6'd63};
    else                        trim_sm = {1'b0, trim_neg};
  end

  assign out_vec[21:15] = trim_sm;                     // TRIM[6:0], sign-magnitude
  assign out_vec[26:22] = tk;                          // TK9..TK5 (bit 22 = TK5)
  assign out_vec[31:27] = ok;                          // OK9..OK5 (bit 27 = OK5)
  assign out_vec[32]    = testing & side_q;            // SIDE
  assign out_vec[33]    = (phase_q == PH_DONE);        // CAL_DONE
  assign out_vec[34]    = err_q;                       // CAL_ERR
  assign out_vec[35]    = ack_q;                       // ACK
  assign out_vec[37:36] = phase_q;                     // PHASE

endmodule
