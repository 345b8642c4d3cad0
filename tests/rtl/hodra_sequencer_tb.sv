// Hodra sequencer testbench

`timescale 1ns / 1ps

module hodra_sequencer_tb;

  localparam real TICK = 3906.25;  // 256 kHz
  localparam int SEED = 11;
  localparam int MAX_CHANGES = 8;

  // x^7+x^3+1, x^7+x^3+x^2+x+1, x^6+x+1 and x^6+x^5+x^2+x+1, bit i for x^i
  localparam bit [7:0] FIRST_LONG_POLYNOMIAL = 8'b1000_1001;
  localparam bit [7:0] SECOND_LONG_POLYNOMIAL = 8'b1000_1111;
  localparam bit [7:0] FIRST_SHORT_POLYNOMIAL = 8'b0100_0011;
  localparam bit [7:0] SECOND_SHORT_POLYNOMIAL = 8'b0110_0111;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic long = 1'b0;
  logic [7:0] member = 8'd0;
  logic freeze = 1'b0;
  logic straight, crossed, reset, sample, phi_a, phi_b, precharge;

  int passed = 0;
  int failed = 0;
  int errors = 0;
  int reported = 0;
  int members_checked = 0;

  bit [126:0] first_long, second_long, first_short, second_short;

  hodra_sequencer dut (
      .clk(clk), .rst_n(rst_n), .long(long), .member(member), .freeze(freeze),
      .straight(straight), .crossed(crossed), .reset(reset), .sample(sample),
      .phi_a(phi_a), .phi_b(phi_b), .precharge(precharge)
  );

  always #(TICK / 2) clk = !clk;

  realtime edge_time = 0.0;
  always @(posedge clk) edge_time = $realtime;

  // Watch phase gaps and sample ahead of reset
  realtime sample_fall = -1.0, phi_a_fall = -1.0, phi_b_fall = -1.0;
  int gap_errors = 0;

  always @(negedge sample) sample_fall = $realtime;
  always @(negedge phi_a) phi_a_fall = $realtime;
  always @(negedge phi_b) phi_b_fall = $realtime;
  always @(posedge phi_a) if (phi_b || $realtime - phi_b_fall < TICK / 2) gap_errors++;
  always @(posedge phi_b) if (rst_n && (phi_a || $realtime - phi_a_fall < TICK / 2)) gap_errors++;
  always @(posedge reset) if (rst_n && sample_fall >= 0.0 && $realtime - sample_fall < TICK / 2) gap_errors++;

  function automatic void fail(input string text);
    errors++;
    if (errors <= 40) $display("  error at %.3f us: %s", $realtime / 1000.0, text);
    if (errors == 41) $display("  further errors are counted, not printed");
  endfunction

  // Charge the errors since the last case to one case
  function automatic void result(input string name);
    if (errors == reported) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (%0d errors)", name, errors - reported);
    end
    reported = errors;
  endfunction

  // Sequence arithmetic on chip vectors
  // Bit k of a vector is chip k, 1 meaning -1 (crossed). Bits at and above
  // the length are kept at zero.
  function automatic bit [126:0] length_mask(input int length);
    return {127{1'b1}} >> (127 - length);
  endfunction

  function automatic bit [126:0] advance(input bit [126:0] chips, input int shift, input int length);
    bit [126:0] mask = length_mask(length);
    shift = shift % length;
    if (shift == 0) return chips & mask;
    return ((chips >> shift) | (chips << (length - shift))) & mask;
  endfunction

  // Count through a variable, because Icarus 13 can add a stray one to
  // $countones of a 127-bit expression, differently from run to run.
  function automatic int count_ones(input bit [126:0] chips);
    return $countones(chips);
  endfunction

  function automatic int correlation(input bit [126:0] first, input bit [126:0] second, input int shift,
                                     input int length);
    return length - 2 * count_ones((first ^ advance(second, shift, length)) & length_mask(length));
  endfunction

  // Count of +1 chips minus count of -1 chips
  function automatic int imbalance(input bit [126:0] chips, input int length);
    return length - 2 * count_ones(chips & length_mask(length));
  endfunction

  function automatic int least_period(input bit [126:0] chips, input int length);
    for (int shift = 1; shift < length; shift++)
      if (advance(chips, shift, length) == (chips & length_mask(length))) return shift;
    return length;
  endfunction

  // Allow -1, -t(n) and t(n) - 2, with t(n) = 1 + 2^floor((n + 2) / 2)
  function automatic bit three_valued(input int value, input int degree);
    int t = 1 + (1 << ((degree + 2) / 2));
    return value == -1 || value == -t || value == t - 2;
  endfunction

  // Run an m-sequence from its polynomial
  // The fill s[0] = 1, s[1] to s[n - 1] = 0 is the phase that the member
  // codes count from, and s[k + n] is the modulo-2 sum of c(i) s[k + i] over i < n.
  function automatic bit [126:0] m_sequence(input bit [7:0] polynomial);
    int degree = 0;
    int length;
    bit [126:0] s = '0;
    for (int i = 0; i < 8; i++) if (polynomial[i]) degree = i;
    length = (1 << degree) - 1;
    s[0] = 1'b1;
    for (int k = 0; k + degree < length; k++) begin
      bit next = 1'b0;
      for (int i = 0; i < degree; i++) if (polynomial[i]) next ^= s[k+i];
      s[k+degree] = next;
    end
    return s;
  endfunction

  // Chips of a member code
  // Code 0 is the first m-sequence, 1 the second, 2 + k the first XOR the
  // second advanced by k chips, and every code above N + 1 is member 0.
  function automatic bit [126:0] reference_member(input bit long_mode, input int code);
    int length = long_mode ? 127 : 63;
    bit [126:0] first = long_mode ? first_long : first_short;
    bit [126:0] second = long_mode ? second_long : second_short;
    if (code == 1) return second;
    if (code < 2 || code > length + 1) return first;
    return first ^ advance(second, code - 2, length);
  endfunction

  // Check the bench's own pair before using it
  task automatic check_reference_pair(input bit long_mode);
    int degree = long_mode ? 7 : 6;
    int length = long_mode ? 127 : 63;
    bit [126:0] first = long_mode ? first_long : first_short;
    bit [126:0] second = long_mode ? second_long : second_short;
    int balanced = 0;
    if (least_period(first, length) != length || least_period(second, length) != length)
      fail($sformatf("reference m-sequences of degree %0d have periods %0d and %0d", degree,
                     least_period(first, length), least_period(second, length)));
    for (int shift = 0; shift < length; shift++) begin
      int value = correlation(first, second, shift, length);
      if (!three_valued(value, degree))
        fail($sformatf("reference pair of degree %0d correlates to %0d at shift %0d", degree, value, shift));
      if (value == -1) balanced++;
    end
    $display("  degree %0d: %0d of %0d shifts give balanced members", degree, balanced, length);
    result($sformatf("reference pair of degree %0d is preferred", degree));
  endtask

  // Pin changes scheduled inside the next window
  int change_tick[MAX_CHANGES];
  int change_offset[MAX_CHANGES];
  bit change_long[MAX_CHANGES];
  int change_code[MAX_CHANGES];
  bit change_freeze[MAX_CHANGES];
  int change_count = 0;

  // Schedule a change at a tick of the window and a whole number of ns after its edge
  function automatic void schedule(input int tick, input int offset, input bit new_long, input int new_code,
                                   input bit new_freeze);
    if (change_count == MAX_CHANGES) $fatal(1, "too many pin changes in one window");
    if (change_count > 0 &&
        tick * TICK + offset <= change_tick[change_count-1] * TICK + change_offset[change_count-1])
      $fatal(1, "pin changes scheduled out of order");
    change_tick[change_count] = tick;
    change_offset[change_count] = offset;
    change_long[change_count] = new_long;
    change_code[change_count] = new_code;
    change_freeze[change_count] = new_freeze;
    change_count++;
  endfunction

  // Schedule a change at a random tick from first_tick to last_tick
  function automatic void schedule_random(input int first_tick, input int last_tick, input bit new_long,
                                          input int new_code, input bit new_freeze, input bit quiet = 1'b0);
    int tick = $urandom_range(last_tick, first_tick);
    int offset = $urandom_range(int'(TICK) - 2, 1);
    if (!quiet) $display("    pins change at tick %0d, %0d ns after its edge", tick, offset);
    schedule(tick, offset, new_long, new_code, new_freeze);
  endfunction

  // Wait until a time, applying the pin changes due by then
  int change_next = 0;
  realtime window_start = 0.0;

  task automatic advance_to(input realtime target);
    while (change_next < change_count &&
           window_start + change_tick[change_next] * TICK + change_offset[change_next] <= target) begin
      #(window_start + change_tick[change_next] * TICK + change_offset[change_next] - $realtime);
      long = change_long[change_next];
      member = change_code[change_next][7:0];
      freeze = change_freeze[change_next];
      change_next++;
    end
    #(target - $realtime);
  endtask

  function automatic void expect_bit(input logic value, input bit wanted, input string name, input int tick,
                                     input string half);
    if (value !== wanted)
      fail($sformatf("%s = %b, expected %b at chip %0d quarter %0d, %s half", name, value, wanted, tick / 4,
                     tick % 4, half));
  endfunction

  // Run one window from just after the edge that starts chip 0, quarter 0
  // Every output is checked in both halves of every tick, and the chips are
  // captured and compared with the reference once the window ends.
  task automatic run_window(input bit long_mode, input int code, input bit frozen, input bit strobe,
                            output bit [126:0] captured);
    int length = long_mode ? 127 : 63;
    bit [126:0] wanted;
    int wrong_chips = 0;
    int first_wrong = -1;
    captured = '0;
    window_start = edge_time;
    change_next = 0;
    if ($realtime - window_start > 2.0) fail("window started away from its edge");

    for (int tick = 0; tick < 4 * length; tick++) begin
      int chip = tick / 4;
      int quarter = tick % 4;
      bit open = chip == 0 && quarter < 2;
      realtime tick_start = window_start + tick * TICK;

      // Check the first half of the tick
      advance_to(tick_start + TICK / 4);
      expect_bit(sample, strobe && tick == 0, "sample", tick, "first");
      expect_bit(reset, tick == 1, "reset", tick, "first");
      expect_bit(phi_a, quarter == 2, "phi_a", tick, "first");
      expect_bit(phi_b, quarter == 0, "phi_b", tick, "first");
      expect_bit(precharge, 1'b0, "precharge", tick, "first");
      if (open) begin
        expect_bit(straight, 1'b0, "straight", tick, "first");
        expect_bit(crossed, 1'b0, "crossed", tick, "first");
      end else begin
        if (tick == 2 || (chip > 0 && quarter == 0)) captured[chip] = crossed === 1'b1;
        expect_bit(crossed, captured[chip], "crossed", tick, "first");
        expect_bit(straight, !captured[chip], "straight", tick, "first");
      end

      // Check the second half, after the falling edge
      advance_to(tick_start + 3 * TICK / 4);
      expect_bit(sample, 1'b0, "sample", tick, "second");
      expect_bit(reset, tick == 1, "reset", tick, "second");
      expect_bit(phi_a, quarter == 1 || quarter == 2, "phi_a", tick, "second");
      expect_bit(phi_b, quarter == 3 || quarter == 0, "phi_b", tick, "second");
      expect_bit(precharge, 1'b0, "precharge", tick, "second");
      expect_bit(straight, !open && !captured[chip], "straight", tick, "second");
      expect_bit(crossed, !open && captured[chip], "crossed", tick, "second");
    end

    // Step just past the edge that starts the next window
    advance_to(window_start + 4 * length * TICK + 1.0);
    if (change_next != change_count) fail("a pin change was not applied inside the window");
    change_count = 0;

    // Compare the chips with the reference member
    wanted = frozen ? '0 : reference_member(long_mode, code);
    for (int chip = 0; chip < length; chip++)
      if (captured[chip] != wanted[chip]) begin
        if (first_wrong < 0) first_wrong = chip;
        wrong_chips++;
      end
    if (wrong_chips != 0)
      fail($sformatf("%0d chips differ from %s code %0d at length %0d, the first at chip %0d", wrong_chips,
                     frozen ? "frozen" : "member", code, length, first_wrong));
  endtask

  // Run a window whose chips need no further use
  task automatic window(input bit long_mode, input int code, input bit frozen, input bit strobe);
    bit [126:0] captured;
    run_window(long_mode, code, frozen, strobe, captured);
  endtask

  // Check a whole Gold family, each member over two windows
  // The pins move to the next member at a random tick of the second window.
  // Balanced members are the two m-sequences and every member 2 + k for which
  // the pair's correlation at shift k is -1 (63 of 127 shifts at degree 7, 47
  // of 63 at degree 6), and they alone must have an imbalance of -1 or +1.
  task automatic check_family(input bit long_mode, input bit next_long, input int next_code);
    int degree = long_mode ? 7 : 6;
    int length = long_mode ? 127 : 63;
    bit [126:0] captured[0:128];
    bit [126:0] once, again;
    int member_errors[0:128];
    int family_failed = 0;
    int balanced = 0;

    $display("degree %0d family, members 0 to %0d", degree, length + 1);
    for (int code = 0; code <= length + 1; code++) begin
      bit [126:0] wanted = reference_member(long_mode, code);
      int value;

      // Run the member twice, moving the pins in the second window
      // Copy through a plain vector, because Icarus 13 drops a task output bound
      // to an array element with a variable index.
      run_window(long_mode, code, 1'b0, 1'b1, once);
      captured[code] = once;
      if (code <= length) schedule_random(0, 4 * length - 1, long_mode, code + 1, 1'b0, 1'b1);
      else schedule_random(0, 4 * length - 1, next_long, next_code, 1'b0, 1'b1);
      run_window(long_mode, code, 1'b0, 1'b1, again);
      if (again != captured[code]) fail($sformatf("member %0d differs in its second window", code));

      // Check period and balance
      if (least_period(captured[code], length) != length)
        fail($sformatf("member %0d has period %0d", code, least_period(captured[code], length)));
      value = imbalance(captured[code], length);
      if (imbalance(wanted, length) == 1 || imbalance(wanted, length) == -1) begin
        balanced++;
        if (value != 1 && value != -1) fail($sformatf("balanced member %0d has imbalance %0d", code, value));
      end else if (!three_valued(value, degree))
        fail($sformatf("member %0d has imbalance %0d", code, value));

      member_errors[code] = errors - reported;
      reported = errors;
    end

    // Correlate every pair at every shift, and each member with itself off peak
    $display("  correlating %0d pairs at %0d shifts", (length + 2) * (length + 3) / 2, length);
    for (int j = 0; j <= length + 1; j++)
      for (int shift = 0; shift < length; shift++) begin
        bit [126:0] advanced = advance(captured[j], shift, length);
        for (int i = 0; i <= j; i++) begin
          int value = length - 2 * count_ones(captured[i] ^ advanced);
          if (i == j && shift == 0) continue;
          if (!three_valued(value, degree)) begin
            fail($sformatf("members %0d and %0d correlate to %0d at shift %0d", i, j, value, shift));
            member_errors[i]++;
            if (j != i) member_errors[j]++;
          end
        end
      end
    reported = errors;

    // Tally the members
    for (int code = 0; code <= length + 1; code++) begin
      if (member_errors[code] == 0) passed++;
      else begin
        failed++;
        family_failed++;
        $display("  FAIL  degree %0d member %0d (%0d errors)", degree, code, member_errors[code]);
      end
      members_checked++;
    end
    $display("  %0d of %0d members pass, %0d balanced", length + 2 - family_failed, length + 2, balanced);
  endtask

  // Run every code above N + 1, each of which must give member 0
  task automatic check_codes_above(input bit long_mode, input bit next_long, input int next_code);
    int length = long_mode ? 127 : 63;
    $display("length %0d, codes %0d to 255", length, length + 2);
    for (int code = length + 2; code <= 255; code++) begin
      if (code < 255) schedule_random(0, 4 * length - 1, long_mode, code + 1, 1'b0, 1'b1);
      else schedule_random(0, 4 * length - 1, next_long, next_code, 1'b0, 1'b1);
      window(long_mode, code, 1'b0, 1'b1);
    end
    result($sformatf("length %0d, codes %0d to 255 give member 0", length, length + 2));
  endtask

  initial begin
    int seed;
    seed = SEED;
    void'($urandom(seed));

    // Build and check the references
    $display("references");
    first_long = m_sequence(FIRST_LONG_POLYNOMIAL);
    second_long = m_sequence(SECOND_LONG_POLYNOMIAL);
    first_short = m_sequence(FIRST_SHORT_POLYNOMIAL);
    second_short = m_sequence(SECOND_SHORT_POLYNOMIAL);
    check_reference_pair(1'b0);
    check_reference_pair(1'b1);

    // Hold reset and check the idle state
    $display("reset");
    repeat (5) begin
      @(negedge clk);
      if (reset !== 1'b1 || precharge !== 1'b1 || straight !== 1'b0 || crossed !== 1'b0 || sample !== 1'b0)
        fail("idle state wrong during rst_n");
    end
    result("idle during rst_n");

    // Release reset between edges, the first window having no strobe
    member = 8'd5;
    @(posedge clk);
    #(TICK / 3);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    schedule_random(0, 251, 1'b0, 0, 1'b0);
    window(1'b0, 5, 1'b0, 1'b0);
    result("first window after rst_n, member 5, no strobe");

    // Check both families, the length changing in the last window of each
    check_family(1'b0, 1'b1, 0);
    check_family(1'b1, 1'b1, 129);

    // Check codes above N + 1 at both lengths
    check_codes_above(1'b1, 1'b0, 65);
    check_codes_above(1'b0, 1'b0, 2);

    // Check freeze at both lengths and several codes
    $display("freeze");
    schedule_random(0, 251, 1'b0, 2, 1'b1);
    window(1'b0, 2, 1'b0, 1'b1);
    result("member 2 while freeze rises");
    schedule_random(0, 251, 1'b0, 0, 1'b1);
    window(1'b0, 2, 1'b1, 1'b1);
    schedule_random(0, 251, 1'b0, 64, 1'b1);
    window(1'b0, 0, 1'b1, 1'b1);
    schedule_random(0, 251, 1'b0, 200, 1'b1);
    window(1'b0, 64, 1'b1, 1'b1);
    schedule_random(0, 251, 1'b1, 1, 1'b1);
    window(1'b0, 200, 1'b1, 1'b1);
    result("frozen at length 63, codes 2, 0, 64 and 200");
    schedule_random(0, 507, 1'b1, 128, 1'b1);
    window(1'b1, 1, 1'b1, 1'b1);
    schedule_random(0, 507, 1'b1, 128, 1'b0);
    window(1'b1, 128, 1'b1, 1'b1);
    result("frozen at length 127, codes 1 and 128, freeze falls");
    window(1'b1, 128, 1'b0, 1'b1);
    result("member 128 after freeze falls");

    // Move pins at the ends of a window and in several steps
    $display("pin changes");
    schedule(0, 1, 1'b1, 77, 1'b0);
    window(1'b1, 128, 1'b0, 1'b1);
    result("member 128 while member moves 1 ns after the first edge");
    schedule(507, int'(TICK) - 2, 1'b0, 40, 1'b0);
    window(1'b1, 77, 1'b0, 1'b1);
    result("member 77 while length and member move 2 ns before the last edge");
    schedule_random(0, 60, 1'b0, 41, 1'b0);
    schedule_random(63, 120, 1'b0, 45, 1'b0);
    schedule_random(126, 180, 1'b0, 13, 1'b0);
    schedule_random(189, 251, 1'b0, 9, 1'b0);
    window(1'b0, 40, 1'b0, 1'b1);
    result("member 40 while member moves to 9 in four steps");
    schedule_random(0, 120, 1'b1, 100, 1'b1);
    schedule_random(126, 251, 1'b0, 9, 1'b0);
    window(1'b0, 9, 1'b0, 1'b1);
    result("member 9 while every pin moves and moves back");
    schedule_random(0, 251, 1'b1, 126, 1'b1);
    window(1'b0, 9, 1'b0, 1'b1);
    result("member 9 again, then every pin moves");
    schedule_random(0, 507, 1'b0, 31, 1'b0);
    window(1'b1, 126, 1'b1, 1'b1);
    result("frozen at length 127 while every pin moves");
    window(1'b0, 31, 1'b0, 1'b1);
    result("member 31 at length 63");

    // Check phase gaps and sample ahead of reset
    if (gap_errors != 0) fail($sformatf("%0d overlaps or short gaps", gap_errors));
    result("phi_a and phi_b gaps, sample falls before reset rises");

    // Assert reset in a window and restart
    $display("reset in a window");
    #(37 * TICK + TICK / 5);
    rst_n = 1'b0;
    #1;
    if (reset !== 1'b1 || precharge !== 1'b1 || straight !== 1'b0 || crossed !== 1'b0 || sample !== 1'b0)
      fail("rst_n does not act at once");
    result("asynchronous reset");
    member = 8'd9;
    repeat (3) @(posedge clk);
    #(TICK / 2);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    window(1'b0, 9, 1'b0, 1'b0);
    result("first window after the second rst_n, no strobe");
    window(1'b0, 9, 1'b0, 1'b1);
    result("member 9");

    if (errors != reported) result("errors outside a case");
    $display("%0d cases pass, %0d fail", passed, failed);
    $display("failures = %0d", failed);
    $display("members = %0d", members_checked);
    $finish(0);
  end

endmodule
