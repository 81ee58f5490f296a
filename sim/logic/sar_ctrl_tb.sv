// =============================================================================
// sar_ctrl_tb.sv  Self-checking controller testbench with comparator model
// =============================================================================
`timescale 1ns/1ps

module sar_ctrl_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------
  localparam real PERIOD      = 1000.0 / 14.0;   // ns at 14 MHz
  localparam real RESOLVE     = 5.0;              // comparator delay, ns
  localparam int  CAL_EDGES   = 33;               // rising edges from release to cal_done
  localparam int  CAL_COMPARE = 30;
  localparam int  CYCLES      = 14;
  localparam int  EDGE_LIMIT  = 200;              // rising edges allowed for calibration
  localparam int  MAX_INPUTS  = 16;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp   = 1'bx;
  logic       sample, cal, cmp_clk;
  logic [8:0] dac_p_hi, dac_p_lo, dac_n_hi, dac_n_lo;
  logic [9:0] data;
  logic       done, cal_done;
  logic [5:0] trim;

  sar_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Case parameters
  // ---------------------------------------------------------------------------
  real         offset_lsb;                // comparator offset before trim
  real         step_lsb;                  // trim step
  logic [29:0] flip_mask;                 // calibration votes the model inverts
  real         target_lsb [MAX_INPUTS];   // input seen by the comparator, residual included
  int          input_count;
  int          expected_trim;

  int   failures = 0;
  int   unknowns = 0;
  logic watch    = 1'b0;

  // ---------------------------------------------------------------------------
  // Reference functions
  // ---------------------------------------------------------------------------
  function automatic real residual(input real offset, input real step, input int word);
    return offset - step * (word - 31.5);
  endfunction

  // largest word that still decides cmp = 1, else 0
  function automatic int search_result(input real offset, input real step);
    int word = 0;
    for (int t = 0; t < 64; t++)
      if (residual(offset, step, t) > 0.0) word = t;
    return word;
  endfunction

  // count of thresholds below the input, thresholds at -511 .. 511 LSB
  function automatic int ideal_code(input real x);
    int code = 0;
    for (int k = -511; k <= 511; k++)
      if (x > k) code++;
    return code;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // ---------------------------------------------------------------------------
  // Comparator and DAC model
  // ---------------------------------------------------------------------------
  // Top-plate difference in LSB. Each half moves its top plate by its weight
  // in unit capacitors, one LSB per unit of the 512 Cu array.
  real input_lsb;                // differential input at the sample switches
  real held_lsb;
  int  cal_compares;
  int  conversion_compares;
  logic [9:0] decisions;

  always @(negedge sample) held_lsb = input_lsb;

  function automatic real half_weight(input int j);
    return (j == 0) ? 0.5 : real'(1 << (j - 1));
  endfunction

  function automatic real top_difference();
    real shift = 0.0;
    if (cal === 1'b1) return 0.0;
    if (sample === 1'b1) return input_lsb;
    for (int j = 0; j < 9; j++) begin
      if (dac_p_hi[j] === 1'b1) shift -= half_weight(j);
      if (dac_p_lo[j] === 1'b0) shift += half_weight(j);
      if (dac_n_hi[j] === 1'b1) shift += half_weight(j);
      if (dac_n_lo[j] === 1'b0) shift -= half_weight(j);
    end
    return held_lsb + shift;
  endfunction

  always @(posedge cmp_clk) begin : comparator
    logic result;
    result = top_difference() + residual(offset_lsb, step_lsb, trim) > 0.0;
    if (cal === 1'b1) begin
      if (cal_compares < CAL_COMPARE && flip_mask[cal_compares]) result = !result;
      cal_compares++;
    end else begin
      if (conversion_compares < 10) decisions[9 - conversion_compares] = result;
      conversion_compares++;
    end
    cmp <= #(RESOLVE) result;
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------
  function automatic int unknown_bits();
    logic [62:0] outputs;
    int n = 0;
    outputs = {sample, cal, cmp_clk, dac_p_hi, dac_p_lo, dac_n_hi, dac_n_lo,
               data, done, cal_done, trim};
    for (int i = 0; i < 63; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  always @(posedge clk) if (watch) begin #1; unknowns += unknown_bits(); end
  always @(negedge clk) if (watch) begin #1; unknowns += unknown_bits(); end

  // ---------------------------------------------------------------------------
  // Reset values
  // ---------------------------------------------------------------------------
  task automatic check_reset_values(input string where);
    if (cal !== 1'b1 || sample !== 1'b0 || cmp_clk !== 1'b0)
      fail({where, ": switch or comparator clock not at reset level"});
    if (dac_p_hi !== 9'h000 || dac_n_hi !== 9'h000 || dac_p_lo !== 9'h1ff || dac_n_lo !== 9'h1ff)
      fail({where, ": DAC drivers not at reset level"});
    if (data !== 10'd0 || done !== 1'b0 || cal_done !== 1'b0)
      fail({where, ": data, done or cal_done not cleared"});
    if (trim !== 6'd32)
      fail($sformatf("%s: trim %0d in reset", where, trim));
  endtask

  // ---------------------------------------------------------------------------
  // Cycle checker
  // ---------------------------------------------------------------------------
  // Runs 1 ns after every falling edge, once the comparator has fired.
  int          cycle;
  int          conversion;
  int          edges_since_release;
  logic        calibrated = 1'b0;
  logic [9:0]  last_data  = 10'd0;
  logic [5:0]  final_trim;

  always @(posedge clk) if (rst_n && !cal_done) edges_since_release++;

  always @(negedge clk) begin
    #1;
    if (!rst_n) begin
      check_reset_values("in reset");
      last_data = data;
    end else if (cal_done !== 1'b1) begin
      if (cal !== 1'b1 || sample !== 1'b0)
        fail("switches wrong during calibration");
      if (dac_p_hi !== 9'h000 || dac_n_hi !== 9'h000 || dac_p_lo !== 9'h1ff || dac_n_lo !== 9'h1ff)
        fail("DAC drivers moved during calibration");
      if (done !== 1'b0) fail("done before cal_done");
      if (data !== 10'd0) fail("data changed before cal_done");
    end else begin
      if (!calibrated) begin
        calibrated = 1'b1;
        cycle      = 0;
        conversion = 0;
        final_trim = trim;
        if (edges_since_release != CAL_EDGES)
          fail($sformatf("cal_done after %0d edges, %0d expected", edges_since_release, CAL_EDGES));
        if (cal_compares != CAL_COMPARE)
          fail($sformatf("%0d calibration comparisons", cal_compares));
        if (trim != expected_trim)
          fail($sformatf("trim %0d, %0d expected", trim, expected_trim));
        if (expected_trim > 0 && expected_trim < 63 && (trim < 1 || trim > 62))
          fail($sformatf("trim %0d at the end of its range", trim));
      end else begin
        cycle = (cycle + 1) % CYCLES;
        if (cycle == 0) conversion++;
      end
      check_conversion_cycle();
    end
    if (data !== last_data && !(done === 1'b1 && cycle == 13 && calibrated))
      fail("data changed outside a done cycle");
    last_data = data;
  end

  task automatic check_conversion_cycle();
    logic [8:0] switched;
    if (cycle == 0) begin
      conversion_compares = 0;
      input_lsb = (conversion < input_count)
                ? target_lsb[conversion] - residual(offset_lsb, step_lsb, final_trim) : 0.0;
    end

    if (cal !== 1'b0) fail("cal switches on after cal_done");
    if (trim !== final_trim) fail("trim moved after cal_done");
    if (sample !== (cycle <= 2)) fail($sformatf("sample %b in cycle %0d", sample, cycle));
    if (done !== (cycle == 13)) fail($sformatf("done %b in cycle %0d", done, cycle));
    if (cmp_clk !== (cycle >= 3 && cycle <= 12))
      fail($sformatf("comparator clock %b in cycle %0d", cmp_clk, cycle));

    // bit j switched from cycle 12 - j to cycle 12
    for (int j = 0; j < 9; j++) switched[j] = (cycle >= 12 - j) && (cycle <= 12);
    for (int j = 0; j < 9; j++) begin
      if (dac_n_lo[j] !== !dac_p_hi[j] || dac_p_lo[j] !== !dac_n_hi[j])
        fail($sformatf("driver pair of bit %0d not complementary", j));
      if (!switched[j] && (dac_p_hi[j] !== 1'b0 || dac_n_hi[j] !== 1'b0))
        fail($sformatf("bit %0d switched in cycle %0d", j, cycle));
      if (switched[j] && (dac_p_hi[j] !== decisions[j + 1] || dac_n_hi[j] !== !decisions[j + 1]))
        fail($sformatf("bit %0d does not follow its decision in cycle %0d", j, cycle));
    end

    if (cycle == 13 && conversion < input_count) begin
      if (conversion_compares != 10)
        fail($sformatf("%0d comparisons in a conversion", conversion_compares));
      if (data !== decisions)
        fail($sformatf("data %0d, decisions %0d", data, decisions));
      if (data !== ideal_code(target_lsb[conversion]))
        fail($sformatf("data %0d, %0d expected", data, ideal_code(target_lsb[conversion])));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Case sequence
  // ---------------------------------------------------------------------------
  task automatic set_codes(input int codes [], input int count);
    input_count = count;
    for (int i = 0; i < count; i++) target_lsb[i] = codes[i] - 511.5;
  endtask

  // Asserts reset at a given point of the cycle, calibrates and converts.
  task automatic run_case(input string name, input real offset, input real step,
                          input logic [29:0] mask, input real reset_phase);
    int edges = 0;
    $display("case %s", name);
    offset_lsb    = offset;
    step_lsb      = step;
    flip_mask     = mask;
    expected_trim = search_result(offset, step);

    @(posedge clk);
    #(reset_phase);
    rst_n = 1'b0;
    #1;
    check_reset_values("after asynchronous reset");
    calibrated   = 1'b0;
    cal_compares = 0;
    repeat (3) @(posedge clk);

    #(PERIOD / 4.0);
    edges_since_release = 0;
    rst_n = 1'b1;
    while (cal_done !== 1'b1 && edges < EDGE_LIMIT) begin
      @(posedge clk);
      edges++;
    end
    if (cal_done !== 1'b1) begin
      fail({name, ": calibration never finished"});
      return;
    end

    edges = 0;
    while (!(calibrated && conversion >= input_count) && edges < CYCLES * (input_count + 2)) begin
      @(posedge clk);
      edges++;
    end
    if (!(calibrated && conversion >= input_count))
      fail({name, ": conversions did not complete"});
  endtask

  initial begin
    int codes [];

    // reset from the start of simulation
    repeat (1) @(posedge clk);
    @(negedge clk);
    #1;
    watch = 1'b1;
    check_reset_values("initial reset");

    codes = '{0, 1, 511, 512, 1022, 1023};
    set_codes(codes, 6);
    run_case("zero offset", 0.0, 0.6, 30'd0, 10.0);

    codes = '{300, 301, 700, 513, 514};
    set_codes(codes, 5);
    run_case("positive offset", 7.3, 0.6, 30'd0, 50.0);

    codes = '{2, 3, 1021, 255, 256, 767, 768};
    set_codes(codes, 7);
    run_case("negative offset", -9.1, 0.7, 30'd0, 20.0);

    // offsets at the centre of a word's interval
    codes = '{1, 170, 341, 682, 853, 1022};
    set_codes(codes, 6);
    run_case("trim word 1", 0.6 * (1 - 31.5) + 0.3, 0.6, 30'd0, 30.0);
    run_case("trim word 21", 0.55 * (21 - 31.5) + 0.2, 0.55, 30'd0, 60.0);
    run_case("trim word 43", 0.5 * (43 - 31.5) + 0.3, 0.5, 30'd0, 5.0);
    run_case("trim word 62", 0.6 * (62 - 31.5) + 0.3, 0.6, 30'd0, 40.0);

    // one or two votes of every five inverted
    codes = '{511, 512, 100, 923};
    set_codes(codes, 4);
    run_case("flipped votes", 3.3, 0.55,
             30'b10010_00100_01010_01000_00011_00001, 15.0);
    run_case("flipped votes negative", -4.4, 0.65,
             30'b00001_10001_00010_10100_00100_11000, 45.0);

    // inputs past full scale
    input_count   = 2;
    target_lsb[0] = -600.0;
    target_lsb[1] = 600.0;
    run_case("overrange input", 1.1, 0.6, 30'd0, 25.0);

    // offsets outside the trim range end at a word limit
    codes = '{400, 600};
    set_codes(codes, 2);
    run_case("offset above range", 30.0, 0.6, 30'd0, 12.0);
    run_case("offset below range", -30.0, 0.6, 30'd0, 55.0);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
