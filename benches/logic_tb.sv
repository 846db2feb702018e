// ============================================================================
// logic_tb.sv   havcap_logic against a reference model
// ============================================================================
`timescale 1ns / 1ps
module logic_tb;

  localparam real SLOT_NS     = 312.5;
  localparam int  SOAK        = 240;
  localparam int  CYCLE_LIMIT = 40000;
  localparam int  SHOWN       = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic hi, lo, fix;
  logic [1:0] fix_range;
  logic rst, exc_a, exc_b, cs, track, cth, cmp, fast, smpr, smps;
  logic [2:0] sel;
  logic [1:0] range;

  havcap_logic dut (.*);

  always #(SLOT_NS / 2) clk = ~clk;

  integer seed;
  integer first_seed;
  int     errors   = 0;
  int     checks   = 0;
  int     cycles   = 0;
  bit     checking = 1'b0;

  function automatic int random_below(input int count);
    random_below = $unsigned($random(seed)) % count;
  endfunction

  function automatic logic random_bit();
    random_bit = random_below(2);
  endfunction

  // ==========================================================================
  // Reference model
  // ==========================================================================
  // One character a slot, slot 0 on the left.
  //             slot 0         1         2         3
  //                  01234567890123456789012345678901
  string rst_row   = "11110000000000000000000000000111";
  string exc_a_row = "11111111111100000000000000000011";
  string exc_b_row = "00000000000001111111111111111000";
  string cs_row    = "00000111110000000000000000000000";
  string track_row = "11100000000000000000000000000111";
  string cth_row   = "00000000000000000000000000110000";
  string cmp_row   = "00000000000000000000000000011000";
  string smpr_row  = "00000000001000000000000000000000";
  string smps_row  = "00000000000000000000000010000000";

  localparam logic [1:0] RANGE_025 = 2'd0;
  localparam logic [1:0] RANGE_1   = 2'd1;
  localparam logic [1:0] RANGE_4   = 2'd2;

  // RESET while rst_n is low and until the first edge after release, then
  // one whole slot in SAFE before slot 0.
  typedef enum {RESET, SAFE, RUN} phase_t;

  phase_t     model_phase = RESET;
  int         model_slot  = 0;
  int         model_conversion = 0;
  logic [1:0] model_range = RANGE_4;
  bit         model_decided = 1'b0;
  logic       model_hi, model_lo;

  function automatic bit slot_bit(input string row, input int slot);
    slot_bit = (row[slot] == "1");
  endfunction

  function automatic logic [2:0] sel_of(input logic [1:0] code);
    case (code)
      RANGE_025: sel_of = 3'b001;
      RANGE_1:   sel_of = 3'b010;
      default:   sel_of = 3'b100;
    endcase
  endfunction

  // Up one range above 90% (hi), else down one below 15% (lo low), never
  // past either end. A reading above 90% never steps down, even with lo
  // low. Code 3 of fix_range holds 4 pF.
  function automatic logic [1:0] next_range(input logic [1:0] now, input logic above_90,
                                            input logic above_15);
    next_range = now;
    if (above_90) begin
      if (now != RANGE_4)
        next_range = now + 2'd1;
    end else if (!above_15 && now != RANGE_025)
      next_range = now - 2'd1;
  endfunction

  function automatic logic [1:0] fixed_range(input logic [1:0] code);
    fixed_range = (code == 2'd3) ? RANGE_4 : code;
  endfunction

  // Coverage of the rule, the fixed codes and the reset slots
  bit rule_seen [3][2][2];
  bit fix_seen [4];
  bit reset_seen [32];
  bit safe_reset_seen = 1'b0;
  bit short_reset_seen = 1'b0;

  always @(negedge rst_n) begin
    model_phase   = RESET;
    model_range   = RANGE_4;
    model_decided = 1'b0;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      case (model_phase)
        RESET: model_phase <= SAFE;
        SAFE: begin
          model_phase      <= RUN;
          model_slot       <= 0;
          model_conversion <= 0;
          if (fix === 1'b1) begin
            model_range <= fixed_range(fix_range);
            fix_seen[fix_range] = 1'b1;
          end
        end
        RUN: begin
          if (model_slot == 28) begin
            model_hi      <= hi;
            model_lo      <= lo;
            model_decided <= 1'b1;
          end
          if (model_slot == 31) begin
            model_conversion <= model_conversion + 1;
            if (fix === 1'b1) begin
              model_range <= fixed_range(fix_range);
              fix_seen[fix_range] = 1'b1;
            end else if (model_decided) begin
              model_range <= next_range(model_range, model_hi, model_lo);
              rule_seen[model_range][model_hi][model_lo] = 1'b1;
            end
          end
          model_slot <= (model_slot + 1) % 32;
        end
      endcase
    end
  end

  // ==========================================================================
  // Comparison
  // ==========================================================================
  function automatic string place();
    case (model_phase)
      RESET:   place = "reset";
      SAFE:    place = "slot after release";
      default: place = $sformatf("slot %0d of conversion %0d", model_slot, model_conversion);
    endcase
  endfunction

  task automatic report(input string text);
    errors++;
    if (errors <= SHOWN)
      $display("error at %0.1f ns, %s: %s", $realtime, place(), text);
  endtask

  function automatic string bits(input logic [2:0] value, input int width);
    bits = "";
    for (int i = width - 1; i >= 0; i--)
      bits = {bits, $sformatf("%b", value[i])};
  endfunction

  task automatic compare(input string name, input logic [2:0] actual, input logic [2:0] wanted,
                         input int width = 1);
    checks++;
    if (actual !== wanted)
      report($sformatf("%s is %s, expected %s", name, bits(actual, width), bits(wanted, width)));
  endtask

  task automatic check_outputs();
    logic want_rst, want_exc_a, want_exc_b, want_cs, want_track;
    logic want_cth, want_cmp, want_fast, want_smpr, want_smps;

    if (model_phase == RUN) begin
      want_rst   = slot_bit(rst_row, model_slot);
      want_exc_a = slot_bit(exc_a_row, model_slot);
      want_exc_b = slot_bit(exc_b_row, model_slot);
      want_cs    = slot_bit(cs_row, model_slot);
      want_track = slot_bit(track_row, model_slot);
      want_cth   = slot_bit(cth_row, model_slot);
      want_cmp   = slot_bit(cmp_row, model_slot);
      want_smpr  = slot_bit(smpr_row, model_slot);
      want_smps  = slot_bit(smps_row, model_slot);
      want_fast  = 1'b0;
    end else begin
      want_rst   = 1'b1;
      want_exc_a = 1'b0;
      want_exc_b = 1'b0;
      want_cs    = 1'b0;
      want_track = 1'b1;
      want_cth   = 1'b0;
      want_cmp   = 1'b0;
      want_smpr  = 1'b0;
      want_smps  = 1'b0;
      want_fast  = (model_phase == RESET);
    end

    compare("rst",   rst,   want_rst);
    compare("exc_a", exc_a, want_exc_a);
    compare("exc_b", exc_b, want_exc_b);
    compare("sel",   sel,   sel_of(model_range), 3);
    compare("cs",    cs,    want_cs);
    compare("track", track, want_track);
    compare("cth",   cth,   want_cth);
    compare("cmp",   cmp,   want_cmp);
    compare("fast",  fast,  want_fast);
    compare("smpr",  smpr,  want_smpr);
    compare("smps",  smps,  want_smps);
    compare("range", range, model_range, 2);
  endtask

  // Mid-slot samples
  always @(negedge clk)
    if (checking) check_outputs();

  // The reset acts without a clock edge, and release changes nothing.
  always @(negedge rst_n) begin
    #1;
    if (checking) check_outputs();
  end

  always @(posedge rst_n) begin
    #1;
    if (checking) check_outputs();
  end

  // Excitation safety
  realtime released_at = 0.0;

  always @(posedge rst_n) released_at = $realtime;

  always @(posedge exc_a)
    if (checking && $realtime - released_at < SLOT_NS)
      report($sformatf("exc_a rose %0.1f ns after rst_n was released", $realtime - released_at));

  always @(exc_a or exc_b)
    if (checking && exc_a === 1'b1 && exc_b === 1'b1)
      report("exc_a and exc_b on together");

  // Strobe edges
  // The ADC samples vout after a strobe's fall, so no switch or comparator
  // control may change on that edge. A reset may.
  realtime control_changed_at = -1.0;
  realtime strobe_fell_at     = -2.0;

  always @(rst or exc_a or exc_b or sel or cs or track or cth or cmp or fast) begin
    control_changed_at = $realtime;
    if (checking && rst_n === 1'b1 && control_changed_at == strobe_fell_at)
      report("a control changed on a strobe's falling edge");
  end

  always @(negedge smpr or negedge smps) begin
    strobe_fell_at = $realtime;
    if (checking && rst_n === 1'b1 && control_changed_at == strobe_fell_at)
      report("a strobe fell on a control's edge");
  end

  // ==========================================================================
  // Comparator model
  // ==========================================================================
  // The decision settles at a random time in slot 27 and holds through slot
  // 29, as the SR latches do. With disturb set, hi and lo also change in
  // every other slot, where the range rule must not look at them.
  logic plan_hi = 1'b0;
  logic plan_lo = 1'b0;
  bit   disturb = 1'b0;

  always @(posedge clk) begin
    #1;
    if (model_phase == RUN) begin
      if (model_slot == 27) begin
        #(4 + random_below(290));
        hi = plan_hi;
        lo = plan_lo;
      end else if (disturb && (model_slot < 27 || model_slot > 29)) begin
        #(4 + random_below(290));
        hi = random_bit();
        lo = random_bit();
      end
    end
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  task automatic next_slot();
    @(posedge clk);
    #1;
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("logic_tb: stopped at the cycle limit of %0d", CYCLE_LIMIT);
      $fatal(1);
    end
  endtask

  task automatic wait_for_slot(input int slot);
    do next_slot(); while (!(model_phase == RUN && model_slot == slot));
  endtask

  // Waits from 1 ns after an edge to a time within the slot that keeps the
  // change clear of both clock edges.
  task automatic early_in_slot();
    #(9 + random_below(130));
  endtask

  task automatic late_in_slot();
    #(169 + random_below(130));
  endtask

  task automatic run_conversion(input logic above_90, input logic above_15);
    plan_hi = above_90;
    plan_lo = above_15;
    wait_for_slot(0);
  endtask

  task automatic run_random_conversion();
    disturb = random_bit();
    if (random_below(6) == 0) begin
      wait_for_slot(1 + random_below(30));
      early_in_slot();
      fix       = (random_below(3) == 0);
      fix_range = random_below(4);
    end
    run_conversion(random_bit(), random_bit());
  endtask

  // rst_n falls early in the current slot, stays low for whole slots, and
  // rises late in a slot. With no whole slots it rises before the next edge.
  task automatic pulse_reset(input int whole_slots);
    early_in_slot();
    rst_n = 1'b0;
    hi    = random_bit();
    lo    = random_bit();
    repeat (whole_slots) next_slot();
    if (whole_slots == 0) #160;
    else late_in_slot();
    rst_n = 1'b1;
  endtask

  int  reset_slots [19] = '{0, 1, 2, 3, 4, 5, 9, 10, 11, 12, 13, 20, 25, 26, 27, 28, 29, 30, 31};
  // Decisions for the range walk as hi lo pairs, one a conversion, from 4 pF
  string walk = "01 11 10 00 01 00 00 01 10 10 11 00 00 11 00 11 11 10 01 00 10 01 00 10 00 00";

  initial begin
    if (!$value$plusargs("seed=%d", seed)) begin
      $display("logic_tb: +seed=N is required");
      $fatal(1);
    end
    first_seed = seed;

    hi        = 1'b0;
    lo        = 1'b0;
    fix       = 1'b0;
    fix_range = 2'd0;

    // Power-up
    #2 rst_n = 1'b0;
    checking = 1'b1;
    repeat (3) next_slot();
    late_in_slot();
    rst_n = 1'b1;
    wait_for_slot(0);

    // Range walk
    for (int i = 0; i < walk.len(); i += 3)
      run_conversion(walk[i] == "1", walk[i + 1] == "1");

    // Fixed ranges
    // fix_range moves while fix stays high, and the rule resumes after it.
    foreach (fix_seen[code]) begin
      wait_for_slot(1 + random_below(30));
      early_in_slot();
      fix       = 1'b1;
      fix_range = 2'd3 - code;
      wait_for_slot(0);
      repeat (2) run_conversion(random_bit(), random_bit());
    end
    wait_for_slot(1 + random_below(30));
    fix = 1'b0;
    repeat (3) run_conversion(random_bit(), random_bit());

    // Resets in mid-conversion
    foreach (reset_slots[i]) begin
      fix = (i % 4 == 3);
      fix_range = random_below(4);
      wait_for_slot(reset_slots[i]);
      reset_seen[reset_slots[i]] = 1'b1;
      pulse_reset(random_below(3));
      wait_for_slot(0);
      repeat (3) run_random_conversion();
    end
    fix = 1'b0;

    // Reset within the slot after release
    pulse_reset(1);
    next_slot();
    if (model_phase == SAFE) safe_reset_seen = 1'b1;
    pulse_reset(2);
    wait_for_slot(0);

    // Reset shorter than a slot
    wait_for_slot(14);
    pulse_reset(0);
    short_reset_seen = 1'b1;
    wait_for_slot(0);
    repeat (2) run_random_conversion();

    // Random conversions
    repeat (SOAK) begin
      run_random_conversion();
      if (random_below(20) == 0) begin
        wait_for_slot(random_below(32));
        pulse_reset(random_below(4));
        wait_for_slot(0);
      end
    end
    next_slot();
    checking = 1'b0;

    // Coverage
    for (int code = 0; code < 3; code++)
      for (int above_90 = 0; above_90 < 2; above_90++)
        for (int above_15 = 0; above_15 < 2; above_15++)
          if (!rule_seen[code][above_90][above_15])
            report($sformatf("range rule not covered: range %0d, hi %0d, lo %0d",
                             code, above_90, above_15));
    foreach (fix_seen[code])
      if (!fix_seen[code]) report($sformatf("fix_range %0d not covered", code));
    foreach (reset_slots[i])
      if (!reset_seen[reset_slots[i]])
        report($sformatf("reset in slot %0d not covered", reset_slots[i]));
    if (!safe_reset_seen)  report("reset in the slot after release not covered");
    if (!short_reset_seen) report("reset shorter than a slot not covered");

    $display("logic_tb complete: seed %0d, %0d cycles, %0d checks, %0d errors",
             first_seed, cycles, checks, errors);
    $finish;
  end

endmodule
