// ----------------------------------------------------------------------------------------------------
// tb_cal_sequencer: Icarus testbench of the calibration sequencer
// ----------------------------------------------------------------------------------------------------
// Self-checking Icarus testbench of rtl/cal_sequencer.sv, driven by vectors that
// tests/test_sequencer.py writes from model/calibration.py.
// Vector file (decimal, one comparison a line): trim c5 c6 c7 c8 c9 k side dlat
//   (k = 0 in the trim phase); a header line: count final_trim f5 f6 f7 f8 f9 final_err.
// Prints "TB failures=N comparisons=M" at the end; every mismatch is printed as "TB FAIL ...".
`timescale 1ns/1ps
module tb_cal_sequencer;
  logic        rst_n, cal_skip, step, dlat;
  logic [37:0] out_vec;
  cal_sequencer dut (.in_vec({rst_n, cal_skip, step, dlat}), .out_vec(out_vec));

  wire [2:0] cal5 = out_vec[2:0], cal6 = out_vec[5:3], cal7 = out_vec[8:6],
             cal8 = out_vec[11:9], cal9 = out_vec[14:12];
  wire [6:0] trim = out_vec[21:15];
  wire [4:0] tk = out_vec[26:22], ok = out_vec[31:27];
  wire       side = out_vec[32], done = out_vec[33], err = out_vec[34], ack = out_vec[35];
  wire [1:0] phase = out_vec[37:36];

  integer failures = 0;
  integer fd, n, i, r;
  integer v_trim, v_c5, v_c6, v_c7, v_c8, v_c9, v_k, v_side, v_dlat, prev_dlat;
  integer f_trim, f_c5, f_c6, f_c7, f_c8, f_c9, f_err;
  logic   ack_before;
  string  vec_file;

  task automatic fail(input string what);
    failures++;
    $display("TB FAIL t=%0t %s out_vec=%b", $time, what, out_vec);
  endtask

  task automatic check_reset_state(input string when);
    if ($isunknown(out_vec)) fail({when, ": unknown output"});
    if (cal5 !== 3'b100 || cal6 !== 3'b100 || cal7 !== 3'b100 || cal8 !== 3'b100 || cal9 !== 3'b100)
      fail({when, ": bank codes not 100"});
    if (trim !== 7'd64) fail({when, ": trim not 64"});
    if (tk !== 5'b0 || ok !== 5'b0 || side !== 1'b0) fail({when, ": TK/OK/SIDE not 0"});
    if (done !== 1'b0 || err !== 1'b0 || ack !== 1'b0 || phase !== 2'd0) fail({when, ": status not 0"});
  endtask

  task automatic pulse_step();
    #4 step = 1'b1;
    #1;                                 // outputs are registered on the edge
  endtask

  task automatic step_low();
    #4 step = 1'b0;
  endtask

  // Thermometer and one-hot of capacitor k (5..9); 0 in the trim phase.
  function automatic logic [4:0] therm(input integer k);
    therm = (k == 0) ? 5'b0 : 5'((1 << (k - 4)) - 1);
  endfunction
  function automatic logic [4:0] onehot(input integer k);
    onehot = (k == 0) ? 5'b0 : 5'(1 << (k - 5));
  endfunction

  initial begin
    if (!$value$plusargs("vectors=%s", vec_file)) begin
      $display("TB FAIL no +vectors= file");
      $finish;
    end
    // ---- Reset with STEP idle: every output defined and at its reset value.
    rst_n = 1'b0; cal_skip = 1'b0; step = 1'b0; dlat = 1'b0;
    #5 check_reset_state("reset, STEP idle");

    // ---- CAL_SKIP = 1: done at the first STEP, no comparison, no ACK.
    rst_n = 1'b1; cal_skip = 1'b1;
    pulse_step(); step_low();
    if (done !== 1'b1 || phase !== 2'd3) fail("skip: not done after the first STEP");
    if (ack !== 1'b0) fail("skip: ACK toggled");
    if (cal9 !== 3'b100 || cal5 !== 3'b100 || trim !== 7'd64) fail("skip: codes not nominal");
    if (tk !== 5'b0 || ok !== 5'b0) fail("skip: TK/OK set");
    pulse_step(); step_low();
    if (ack !== 1'b0 || done !== 1'b1) fail("skip: a later STEP changed ACK or DONE");

    // ---- Reset again (asynchronous, STEP low), then a full calibration with CAL_SKIP = 0.
    #2 rst_n = 1'b0;
    #2 check_reset_state("second reset");
    cal_skip = 1'b0;
    #2 rst_n = 1'b1;

    fd = $fopen(vec_file, "r");
    if (fd == 0) begin
      fail("cannot open the vector file");
      $finish;
    end
    r = $fscanf(fd, "%d %d %d %d %d %d %d %d\n", n, f_trim, f_c5, f_c6, f_c7, f_c8, f_c9, f_err);
    if (r != 8) fail("bad vector header");
    prev_dlat = 0;
    for (i = 0; i < n; i++) begin
      r = $fscanf(fd, "%d %d %d %d %d %d %d %d %d\n",
                  v_trim, v_c5, v_c6, v_c7, v_c8, v_c9, v_k, v_side, v_dlat);
      if (r != 9) fail("bad vector line");
      dlat = prev_dlat[0];              // the decision of the previous comparison
      ack_before = ack;
      pulse_step();
      if ($isunknown(out_vec)) fail($sformatf("comparison %0d: unknown output", i));
      if (ack === ack_before) fail($sformatf("comparison %0d: ACK did not toggle", i));
      if (trim !== v_trim[6:0]) fail($sformatf("comparison %0d: trim %0d, model %0d", i, trim, v_trim));
      if (cal5 !== v_c5[2:0] || cal6 !== v_c6[2:0] || cal7 !== v_c7[2:0] || cal8 !== v_c8[2:0]
          || cal9 !== v_c9[2:0])
        fail($sformatf("comparison %0d: codes %0d %0d %0d %0d %0d, model %0d %0d %0d %0d %0d", i,
                       cal5, cal6, cal7, cal8, cal9, v_c5, v_c6, v_c7, v_c8, v_c9));
      if (tk !== therm(v_k) || ok !== onehot(v_k)) fail($sformatf("comparison %0d: TK/OK for k=%0d", i, v_k));
      if (side !== v_side[0]) fail($sformatf("comparison %0d: SIDE", i));
      if (phase !== ((v_k == 0) ? 2'd1 : 2'd2)) fail($sformatf("comparison %0d: PHASE %0d", i, phase));
      if (done !== 1'b0) fail($sformatf("comparison %0d: DONE early", i));
      step_low();
      prev_dlat = v_dlat;
    end
    $fclose(fd);
    // The last decision ends the calibration: no new comparison, no ACK toggle.
    dlat = prev_dlat[0];
    ack_before = ack;
    pulse_step();
    if (done !== 1'b1 || phase !== 2'd3) fail("calibration: not done after the last decision");
    if (ack !== ack_before) fail("calibration: ACK toggled at the end");
    if (tk !== 5'b0 || ok !== 5'b0 || side !== 1'b0) fail("calibration: TK/OK/SIDE not 0 when done");
    if (trim !== f_trim[6:0]) fail($sformatf("final trim %0d, model %0d", trim, f_trim));
    if (cal5 !== f_c5[2:0] || cal6 !== f_c6[2:0] || cal7 !== f_c7[2:0] || cal8 !== f_c8[2:0] || cal9 !== f_c9[2:0])
      fail($sformatf("final codes %0d %0d %0d %0d %0d, model %0d %0d %0d %0d %0d",
                     cal5, cal6, cal7, cal8, cal9, f_c5, f_c6, f_c7, f_c8, f_c9));
    if (err !== f_err[0]) fail($sformatf("CAL_ERR %0d, model %0d", err, f_err));
    step_low();
    dlat = ~dlat;
    pulse_step(); step_low();
    if (ack !== ack_before || done !== 1'b1) fail("after done: a STEP changed ACK or DONE");
    $display("TB failures=%0d comparisons=%0d", failures, n);
    $finish;
  end
endmodule
