// Self-checking testbench of the offset search around the model's comparator.
`timescale 1ns / 1ps

module khuta_cal_tb;

  logic       clk   = 1'b1;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       calen = 1'b0;
  logic       done  = 1'b0;
  logic       d9    = 1'b0;
  logic [5:0] trim;
  logic       cal;
  logic       caldone;

  khuta_cal dut (.*);

  // CLOCK
  // 10 MHz with the 25 ns high phase as track. The clock stops at the end so
  // that the run ends without a $finish notice after the summary.
  bit stopped = 1'b0;

  always begin
    #25 clk = 1'b0;
    #75 clk = 1'b1;
    wait (!stopped);
  end

  // RANDOM NUMBERS
  // Dither for d9 outside the decisions of the search.
  int unsigned state = 32'd12345;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  // COMPARATOR
  // The inputs are shorted while cal is high, so vin stays at zero.
  logic strobe = 1'b0;
  logic decided;
  real  vin    = 0.0;

  // The search is checked without the trim bank's half-step shift, so the expected
  // code is the highest one whose threshold lies below zero.
  khuta_model_comparator comparator (.clk(strobe), .vin(vin), .trim(trim), .cal, .d(decided));

  // TRIM TABLE
  // Largest trim step of the trim bench at ff_hot and at ss_cold, the strongest
  // and the weakest corners of the sign-off.
  localparam real TRIM_STEP_STRONG_V = 0.62e-3;
  localparam real TRIM_STEP_WEAK_V   = 0.34e-3;
  localparam int  TRIM_MID           = 32;

  real step_v = TRIM_STEP_STRONG_V;

  task automatic load_trim(real step);
    step_v = step;
    for (int c = 0; c < 64; c++) comparator.set_trim(6'(c), step * real'(c - TRIM_MID));
  endtask

  function automatic logic [5:0] expected_code();
    logic [5:0] best;
    best = 6'd0;
    for (int c = 0; c < 64; c++)
      if (comparator.offset_v + comparator.trim_v[c] < 0.0) best = 6'(c);
    return best;
  endfunction

  // SEARCH LENGTH
  // Six trim bits of seven votes, then two settling steps of nine.
  localparam int BIT_VOTES    = 7;
  localparam int SETTLE_VOTES = 9;
  localparam int SEARCH_VOTES = 6 * BIT_VOTES + 2 * SETTLE_VOTES;
  localparam int CAL_EDGE     = 6;
  localparam int CALDONE_EDGE = CAL_EDGE + SEARCH_VOTES;

  function automatic string step_name();
    return $sformatf("%.2f mV step", step_v * 1e3);
  endfunction

  // DECISIONS
  int  skip_every = 0;     // every Nth period gives no done, 0 for none
  bit  dead       = 1'b0;
  int  period     = 0;
  int  votes      = 0;     // done pulses while cal is high

  // With flips set, every odd vote of a step is inverted (three of seven,
  // four of nine), so only a true majority gives the right code.
  bit  flips      = 1'b0;
  bit  awake_off  = 1'b0;  // decisions with random d9 while en is low

  function automatic bit flipped(int vote);
    int position;
    position = (vote < 6 * BIT_VOTES) ? vote % BIT_VOTES : (vote - 6 * BIT_VOTES) % SETTLE_VOTES;
    return position % 2 == 1;
  endfunction

  always @(negedge clk) begin
    period++;
    if (!dead && !(skip_every != 0 && period % skip_every == 0) && (en || awake_off)) begin
      #3;
      if (cal && en) begin
        strobe = 1'b1;
        #1;
        d9 = decided;
        if (flips && flipped(votes)) d9 = ~d9;
        #1;
        votes++;
      end else begin
        d9 = uniform() < 0.5;
        #2;
      end
      done = 1'b1;
    end
  end

  // The decision is cleared just after track starts, so a stale done is
  // still high when the search updates cal.
  always @(posedge clk) begin
    #1;
    done   = 1'b0;
    strobe = 1'b0;
    d9     = uniform() < 0.5;
  end

  // CLOCK ACTIVITY
  int search_edges  = 0;
  int capture_edges = 0;

  always @(posedge dut.search_clk) search_edges++;
  always @(posedge dut.capture_clk) capture_edges++;

  // BOOKKEEPING
  int passed = 0;
  int failed = 0;

  task automatic report(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // Reset is released in the low phase, away from either clock edge.
  task automatic release_reset();
    rst_n = 1'b0;
    cycles(3);
    #40;
    rst_n = 1'b1;
  endtask

  // Runs up to a limit of clk edges and notes when cal and caldone rise.
  // Votes are counted from the rising edge of cal.
  int cal_edge;
  int caldone_edge;

  task automatic watch(int limit);
    logic cal_before;
    cal_edge     = 0;
    caldone_edge = 0;
    cal_before   = cal;
    for (int k = 1; k <= limit && caldone_edge == 0; k++) begin
      cycles(1);
      if (cal && !cal_before && cal_edge == 0) begin
        cal_edge = k;
        votes    = 0;
      end
      if (caldone) caldone_edge = k;
      cal_before = cal;
    end
  endtask

  // Offsets and noise are given in mV at the comparator input.
  task automatic setup_comparator(real step, real offset_mv, real noise_mv = 0.0, int unsigned seed = 1,
                                  int skip = 0, bit off = 1'b0);
    load_trim(step);
    comparator.configure(offset_mv * 1e-3, 0.0, noise_mv * 1e-3, seed);
    skip_every = skip;
    dead       = off;
    flips      = 1'b0;
    awake_off  = 1'b0;
    votes      = 0;
  endtask

  function automatic string corner_name(real step);
    return (step == TRIM_STEP_STRONG_V) ? "strong" : "weak";
  endfunction

  // CASES
  task automatic case_nominal();
    string detail;
    setup_comparator(TRIM_STEP_STRONG_V, 0.3);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    watch(100);
    detail = $sformatf("%s, cal at edge %0d, caldone at edge %0d, %0d votes, code %0d (expected %0d)",
                       step_name(), cal_edge, caldone_edge, votes, trim, expected_code());
    report("nominal", cal_edge == CAL_EDGE && caldone_edge == CALDONE_EDGE && votes == SEARCH_VOTES && !cal
           && trim == expected_code(), detail);
  endtask

  // Offsets from 35 steps below to 35 steps above mid code, both rails included.
  task automatic case_sweep(real step);
    int    misses;
    int    worst_edge;
    string detail;
    misses     = 0;
    worst_edge = 0;
    calen = 1'b1;
    en    = 1'b1;
    for (int i = 0; i <= 44; i++) begin
      setup_comparator(step, step * 1e3 * (-35.0 + 1.593 * i));
      release_reset();
      watch(100);
      if (caldone_edge == 0 || votes != SEARCH_VOTES || trim != expected_code()) misses++;
      if (caldone_edge > worst_edge) worst_edge = caldone_edge;
    end
    detail = $sformatf("%s, 45 offsets from %.1f to %.1f mV, %0d wrong codes, latest caldone at edge %0d",
                       step_name(), -35.0 * step * 1e3, 35.1 * step * 1e3, misses, worst_edge);
    report({"offset_sweep_", corner_name(step)}, misses == 0 && worst_edge <= 80, detail);
  endtask

  // Half a step inside the last code, then one and eight steps beyond it.
  task automatic case_range_ends(real step);
    real        shifts [3] = '{31.5, 32.5, 40.0};
    logic [5:0] rail;
    int         misses;
    string      detail;
    string      codes;
    misses = 0;
    codes  = "";
    calen = 1'b1;
    en    = 1'b1;
    for (int i = 0; i < 6; i++) begin
      setup_comparator(step, (i % 2 == 0 ? 1.0 : -1.0) * shifts[i / 2] * step * 1e3);
      rail = (i % 2 == 0) ? 6'd0 : 6'd63;
      release_reset();
      watch(100);
      codes = {codes, $sformatf(" %0d", trim)};
      if (caldone_edge != CALDONE_EDGE || votes != SEARCH_VOTES || trim != rail || expected_code() != rail) misses++;
    end
    detail = $sformatf("%s, offsets of +/-31.5, 32.5 and 40 steps give codes%s, %0d wrong",
                       step_name(), codes, misses);
    report({"range_ends_", corner_name(step)}, misses == 0, detail);
  endtask

  task automatic case_noise(real step);
    int         worst;
    int         error;
    real        worst_offset;
    logic [5:0] worst_code;
    logic [5:0] worst_ideal;
    string      detail;
    worst = -1;
    calen = 1'b1;
    en    = 1'b1;
    for (int i = 0; i < 20; i++) begin
      setup_comparator(step, step * 1e3 * (-25.0 + 2.63 * i), 0.4, 32'd1000 + i);
      release_reset();
      watch(100);
      error = int'(trim) - int'(expected_code());
      if (error < 0) error = -error;
      if (caldone_edge == 0) error = 64;
      if (error > worst) begin
        worst        = error;
        worst_offset = comparator.offset_v;
        worst_code   = trim;
        worst_ideal  = expected_code();
      end
    end
    detail = $sformatf("%s, 20 offsets within 25 steps of mid code with 0.4 mV rms noise, worst code error %0d at %.2f mV (code %0d, ideal %0d)",
                       step_name(), worst, worst_offset * 1e3, worst_code, worst_ideal);
    report({"noise_", corner_name(step)}, worst <= 1, detail);
  endtask

  task automatic case_majority(real step);
    int    misses;
    string detail;
    misses = 0;
    calen = 1'b1;
    en    = 1'b1;
    for (int i = 0; i < 9; i++) begin
      setup_comparator(step, step * 1e3 * (-14.3 + 3.6 * i));
      flips = 1'b1;
      release_reset();
      watch(100);
      if (caldone_edge == 0 || trim != expected_code()) misses++;
    end
    detail = $sformatf("%s, 9 offsets with three of every seven and four of every nine votes inverted, %0d wrong codes",
                       step_name(), misses);
    report({"majority_", corner_name(step)}, misses == 0, detail);
  endtask

  task automatic case_missing_done(real step, int skip);
    string detail;
    setup_comparator(step, -3.1, 0.0, 1, skip);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    watch(150);
    detail = $sformatf("%s, one done in every %0d missing, %0d votes, caldone at edge %0d, code %0d (expected %0d)",
                       step_name(), skip, votes, caldone_edge, trim, expected_code());
    report({"missing_done_", corner_name(step)}, caldone_edge > CALDONE_EDGE && votes == SEARCH_VOTES
           && trim == expected_code(), detail);
  endtask

  task automatic case_dead_comparator();
    bit    held;
    string detail;
    setup_comparator(TRIM_STEP_STRONG_V, 5.0, 0.0, 1, 0, 1'b1);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    held = 1'b1;
    for (int k = 1; k <= 200; k++) begin
      cycles(1);
      if (caldone || trim != 6'd32) held = 1'b0;
    end
    detail = $sformatf("200 cycles without done, caldone %0b, cal %0b, code %0d", caldone, cal, trim);
    report("dead_comparator", held && cal, detail);
  endtask

  // Done still pulses with random d9 while en is low, and none of it may
  // reach the capture register.
  task automatic case_enable_low_at_release();
    bit    idle;
    int    captures;
    string detail;
    setup_comparator(TRIM_STEP_WEAK_V, 4.4);
    awake_off = 1'b1;
    calen = 1'b1;
    en    = 1'b0;
    release_reset();
    captures = capture_edges;
    idle = 1'b1;
    for (int k = 1; k <= 100; k++) begin
      cycles(1);
      if (caldone || cal || trim != 6'd32) idle = 1'b0;
    end
    captures = capture_edges - captures;
    #30;
    en = 1'b1;
    watch(100);
    detail = $sformatf("%s, idle while en low %0b with %0d decisions taken, after en rises cal at edge %0d, caldone at edge %0d, code %0d (expected %0d)",
                       step_name(), idle, captures, cal_edge, caldone_edge, trim, expected_code());
    report("enable_low_at_release", idle && captures == 0 && caldone_edge != 0 && caldone_edge <= 80
           && votes == SEARCH_VOTES && trim == expected_code(), detail);
  endtask

  task automatic case_enable_drop_mid_search();
    logic [5:0] held_code;
    bit         held;
    bit         restarted;
    string      detail;
    setup_comparator(TRIM_STEP_STRONG_V, -6.2);
    awake_off = 1'b1;
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    cycles(25);
    #30;
    en = 1'b0;
    cycles(3);
    held_code = trim;
    held = 1'b1;
    for (int k = 1; k <= 30; k++) begin
      cycles(1);
      if (trim != held_code || caldone) held = 1'b0;
    end
    #30;
    en = 1'b1;
    cycles(3);
    restarted = trim == 6'd32 && !cal && !caldone;
    watch(100);
    detail = $sformatf("%s, held at code %0d for 30 cycles %0b, restarted from 32 %0b, caldone at edge %0d after en rises, code %0d (expected %0d)",
                       step_name(), held_code, held, restarted, caldone_edge + 3, trim, expected_code());
    report("enable_drop_mid_search", held && held_code != 6'd32 && restarted
           && caldone_edge != 0 && caldone_edge + 3 <= 80 && votes == SEARCH_VOTES && trim == expected_code(), detail);
  endtask

  task automatic case_retrim_on_enable();
    logic [5:0] first_code;
    logic [5:0] first_expected;
    bit         cleared;
    string      detail;
    setup_comparator(TRIM_STEP_WEAK_V, 7.3);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    watch(100);
    first_code     = trim;
    first_expected = expected_code();
    cycles(5);
    #30;
    en = 1'b0;
    cycles(10);
    setup_comparator(TRIM_STEP_WEAK_V, -2.4);
    #30;
    en = 1'b1;
    cycles(3);
    cleared = !caldone && trim == 6'd32;
    watch(100);
    detail = $sformatf("%s, first code %0d (expected %0d), cleared by en rising %0b, second code %0d (expected %0d) at edge %0d",
                       step_name(), first_code, first_expected, cleared, trim, expected_code(), caldone_edge + 3);
    report("retrim_on_enable", first_code == first_expected && cleared && caldone_edge != 0 && votes == SEARCH_VOTES
           && trim == expected_code(), detail);
  endtask

  task automatic case_calen_low();
    bit    quiet;
    string detail;
    setup_comparator(TRIM_STEP_STRONG_V, -5.0);
    calen = 1'b0;
    en    = 1'b1;
    release_reset();
    watch(10);
    quiet = 1'b1;
    for (int k = 1; k <= 60; k++) begin
      cycles(1);
      if (k == 20) begin
        #30 en = 1'b0;
      end
      if (k == 30) begin
        #30 en = 1'b1;
      end
      if (cal || !caldone || trim != 6'd32) quiet = 1'b0;
    end
    detail = $sformatf("caldone at edge %0d, cal never %0b, code %0d, %0d votes", caldone_edge, quiet, trim, votes);
    report("calen_low", caldone_edge == 3 && cal_edge == 0 && quiet && votes == 0, detail);
  endtask

  task automatic case_calen_low_enable_low();
    string detail;
    setup_comparator(TRIM_STEP_WEAK_V, 0.0);
    calen = 1'b0;
    en    = 1'b0;
    release_reset();
    watch(10);
    detail = $sformatf("caldone at edge %0d, code %0d", caldone_edge, trim);
    report("calen_low_enable_low", caldone_edge == 3 && cal_edge == 0 && trim == 6'd32, detail);
  endtask

  task automatic case_clock_stops();
    int    search_count;
    int    capture_count;
    string detail;
    setup_comparator(TRIM_STEP_WEAK_V, 1.7);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    watch(100);
    cycles(2);
    search_count  = search_edges;
    capture_count = capture_edges;
    cycles(50);
    search_count  = search_edges - search_count;
    capture_count = capture_edges - capture_count;
    detail = $sformatf("%0d search clock edges and %0d capture clock edges in 50 converting cycles",
                       search_count, capture_count);
    report("clock_stops", caldone && search_count == 0 && capture_count == 0, detail);
  endtask

  task automatic case_reset_mid_search(real step);
    bit    cleared;
    string detail;
    setup_comparator(step, step * 1e3 * -14.3);
    calen = 1'b1;
    en    = 1'b1;
    release_reset();
    cycles(30);
    #10;
    rst_n = 1'b0;
    #1;
    cleared = trim == 6'd32 && !cal && !caldone;
    #29;
    rst_n = 1'b1;
    watch(100);
    detail = $sformatf("%s, cleared at once %0b, caldone at edge %0d, code %0d (expected %0d)",
                       step_name(), cleared, caldone_edge, trim, expected_code());
    report({"reset_mid_search_", corner_name(step)}, cleared && caldone_edge == CALDONE_EDGE && votes == SEARCH_VOTES
           && trim == expected_code(), detail);
  endtask

  // SEQUENCE
  initial begin
    case_nominal();
    case_sweep(TRIM_STEP_STRONG_V);
    case_sweep(TRIM_STEP_WEAK_V);
    case_range_ends(TRIM_STEP_STRONG_V);
    case_range_ends(TRIM_STEP_WEAK_V);
    case_noise(TRIM_STEP_STRONG_V);
    case_noise(TRIM_STEP_WEAK_V);
    case_majority(TRIM_STEP_STRONG_V);
    case_majority(TRIM_STEP_WEAK_V);
    case_missing_done(TRIM_STEP_STRONG_V, 2);
    case_missing_done(TRIM_STEP_WEAK_V, 3);
    case_dead_comparator();
    case_enable_low_at_release();
    case_enable_drop_mid_search();
    case_retrim_on_enable();
    case_calen_low();
    case_calen_low_enable_low();
    case_clock_stops();
    case_reset_mid_search(TRIM_STEP_STRONG_V);
    case_reset_mid_search(TRIM_STEP_WEAK_V);

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    stopped = 1'b1;
  end

endmodule
