// Self-checking testbench of test_logic

`timescale 1ps / 1fs
`default_nettype none

module logic_bench;

  localparam int Period = 10000;
  localparam int Window = 64;
  localparam int CountLimit = 64;
  localparam int Xc = 0;
  localparam int Dio = 1;
  localparam int Never = 32'h7fff_ffff;
  localparam int Depth = 8192;
  localparam int MaxWindows = 16;
  localparam int FramesPlanned = 10;
  localparam int MaxEdges = 2000;

  // TEST_EN reaches the logic through two flops. A flag is sampled at the first edge after it
  // rises and counted two edges later, so the flag windows run two cycles ahead of the frames.
  localparam int ResetStages = 2;
  localparam int FlagStages = 2;

  // flags rise at least 10 ps away from a clock edge, so no edge races a flag
  localparam int EarliestPhase = 10;
  localparam int LatestPhase = Period - 10;
  localparam int MinWidth = 300;
  localparam int MinLow = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] injected = 2'b00;

  // The stage's model runs on the same PWM at 60 mA, from rest, and its ideal detectors' flags
  // join the injected ones.
  logic model_xc_flag;
  logic model_dio_flag;
  logic enable = 1'b1;
  real  load = 20.0;
  real  vx, vout, coil_current, pdr, ndr, pfb, nfb, high_side_current, low_side_current;

  iwads_model stage (
      .pwm     (clk),
      .en      (enable),
      .rload   (load),
      .vx      (vx),
      .vout    (vout),
      .il      (coil_current),
      .pdr     (pdr),
      .ndr     (ndr),
      .pfb     (pfb),
      .nfb     (nfb),
      .i_hs    (high_side_current),
      .i_ls    (low_side_current),
      .xc_flag (model_xc_flag),
      .dio_flag(model_dio_flag)
  );

  wire xc_flag = injected[Xc] | model_xc_flag;
  wire dio_flag = injected[Dio] | model_dio_flag;
  wire sdo;
  wire frame;

  test_logic dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .xc_flag (xc_flag),
      .dio_flag(dio_flag),
      .sdo     (sdo),
      .frame   (frame)
  );

  always #(Period / 2) clk = ~clk;

  // results
  int checks = 0;
  int failures = 0;
  int frames_read = 0;

  task automatic check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // clock edges and reset release
  int edge_count = 0;
  int release_edge = Never;
  event cycle_start;

  always @(posedge clk) begin
    edge_count++;
    if (edge_count > MaxEdges) $fatal(1, "bench: still running after %0d cycles", MaxEdges);
    ->cycle_start;
  end

  task automatic wait_edge(input int target);
    if (target <= edge_count) $fatal(1, "bench: edge %0d is already past (now %0d)", target, edge_count);
    while (edge_count < target) @(cycle_start);
  endtask

  // start of a cycle of a flag window, counted from the last release
  task automatic wait_cycle(input int window, input int cycle);
    wait_edge(release_edge - FlagStages + Window * window + cycle);
  endtask

  // expected counts
  int counts[2][MaxWindows];
  int last_sample[2];

  task automatic clear_counts;
    foreach (counts[detector, window]) counts[detector][window] = 0;
    last_sample[Xc] = -1;
    last_sample[Dio] = -1;
  endtask

  task automatic record(input int detector);
    int sample_edge;
    int window;

    // the capture counter is held in reset until the release edge
    if (edge_count < release_edge) return;

    sample_edge = edge_count + 1;
    if (sample_edge == last_sample[detector]) return;
    last_sample[detector] = sample_edge;

    window = (sample_edge + FlagStages - release_edge - 1) / Window;
    if (window >= MaxWindows) $fatal(1, "bench: flag in window %0d, past the bench's %0d", window, MaxWindows);
    counts[detector][window]++;
  endtask

  always @(posedge xc_flag) record(Xc);
  always @(posedge dio_flag) record(Dio);

  always @(negedge rst_n) begin
    release_edge = Never;
    close_slot();
  end

  always @(posedge rst_n) begin
    release_edge = edge_count + ResetStages;
    clear_counts();
  end

  // The watchers above react to TEST_EN in the same time step, so these tasks wait for them.
  task automatic drop_test_enable;
    rst_n = 1'b0;
    wait (release_edge == Never);
  endtask

  task automatic raise_test_enable;
    rst_n = 1'b1;
    wait (release_edge != Never);
  endtask

  // flag drivers
  int rise_at[2][Depth];
  int width_of[2][Depth];
  int head[2] = '{0, 0};
  int tail[2] = '{0, 0};
  int busy_until[2] = '{0, 0};

  task automatic drive(input int detector);
    wait (head[detector] < tail[detector]);
    #(rise_at[detector][head[detector]] - $time);
    injected[detector] = 1'b1;
    #(width_of[detector][head[detector]]);
    injected[detector] = 1'b0;
    head[detector]++;
  endtask

  always drive(Xc);
  always drive(Dio);

  // a flag rising after a delay, at most one cycle
  task automatic pulse(input int detector, input int delay, input int width);
    int rise;
    rise = int'($time) + delay;
    if (delay < EarliestPhase || delay > LatestPhase || width < MinWidth)
      $fatal(1, "bench: pulse %0d ps ahead, %0d ps wide, is out of range", delay, width);
    if (rise < busy_until[detector] + MinLow)
      $fatal(1, "bench: pulse at %0d ps overlaps the one before", rise);
    if (tail[detector] == Depth) $fatal(1, "bench: flag schedule full");
    rise_at[detector][tail[detector]] = rise;
    width_of[detector][tail[detector]] = width;
    tail[detector]++;
    busy_until[detector] = rise + width;
  endtask

  // stimulus
  int seed = 1;

  function automatic int random_between(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // a flag at a random phase of this cycle, if one still fits after the last
  task automatic random_pulse(input int detector, input int max_width);
    int earliest;
    earliest = busy_until[detector] + MinLow - int'($time);
    if (earliest < EarliestPhase) earliest = EarliestPhase;
    if (earliest > LatestPhase) return;
    pulse(detector, random_between(earliest, LatestPhase), random_between(MinWidth, max_width));
  endtask

  // a phase near either clock edge one time in four
  function automatic int random_phase;
    case (random_between(0, 7))
      0: return EarliestPhase;
      1: return LatestPhase;
      default: return random_between(EarliestPhase, LatestPhase);
    endcase
  endfunction

  task automatic scattered_singles(input int window, input int first, input int last);
    for (int cycle = first; cycle <= last; cycle++) begin
      wait_cycle(window, cycle);
      for (int detector = Xc; detector <= Dio; detector++)
        if (random_between(0, 2) == 0 && busy_until[detector] + MinLow <= int'($time) + EarliestPhase)
          pulse(detector, random_phase(), random_between(MinWidth, 3000));
    end
  endtask

  task automatic random_cycles(input int window, input int first, input int last);
    for (int cycle = first; cycle <= last; cycle++) begin
      wait_cycle(window, cycle);
      for (int detector = Xc; detector <= Dio; detector++)
        repeat (random_between(0, 2)) random_pulse(detector, 4000);
    end
  endtask

  // xc and dio in the same cycles with the same timing
  task automatic together(input int window, input int first, input int last);
    int phase;
    int width;
    for (int cycle = first; cycle <= last; cycle++) begin
      wait_cycle(window, cycle);
      if (random_between(0, 1) == 0) begin
        phase = random_between(EarliestPhase, LatestPhase);
        width = random_between(MinWidth, 2000);
        if (busy_until[Xc] + MinLow <= int'($time) + phase && busy_until[Dio] + MinLow <= int'($time) + phase) begin
          pulse(Xc, phase, width);
          pulse(Dio, phase, width);
        end
      end
    end
  endtask

  // two cycles with one flag count twice, one cycle with two or three flags counts once
  task automatic pairs(input int window);
    for (int cycle = 0; cycle < Window; cycle++) begin
      wait_cycle(window, cycle);
      case (cycle)
        4: begin
          pulse(Xc, 1000, 300);
          pulse(Xc, 5000, 300);
        end
        10, 11: pulse(Xc, 4000, 300);
        20: pulse(Xc, 9500, 300);
        21: pulse(Xc, 200, 300);
        30: begin
          pulse(Xc, 500, 300);
          pulse(Xc, 3500, 2000);
          pulse(Xc, 6500, 300);
        end
        40: pulse(Xc, 8000, 4000);
        50: pulse(Xc, 9800, 300);
        5: begin
          pulse(Dio, EarliestPhase, 300);
          pulse(Dio, LatestPhase, 300);
        end
        12: pulse(Dio, 9600, 300);
        13: pulse(Dio, EarliestPhase, 300);
        25: begin
          pulse(Dio, 2000, 1500);
          pulse(Dio, 7000, 2500);
        end
        26, 27, 28: pulse(Dio, 3000, 300);
        60: pulse(Dio, 9000, 5000);
        default: ;
      endcase
    end
  endtask

  task automatic every_cycle(input int window, input int xc_pulses, input int dio_pulses);
    for (int cycle = 0; cycle < Window; cycle++) begin
      wait_cycle(window, cycle);
      if (xc_pulses > 0) pulse(Xc, 1000, 300);
      if (xc_pulses > 1) pulse(Xc, 6000, 300);
      if (dio_pulses > 0) pulse(Dio, 1000, 300);
      if (dio_pulses > 1) pulse(Dio, 6000, 300);
    end
  endtask

  // frame receiver: a slot is the 64 cycles from one frame's start bit to the next
  int slot;
  int observed = 0;
  logic [Window-1:0] frame_trace;
  logic [Window-1:0] sdo_trace;
  int held_cycles = 0;
  int noisy_cycles = 0;

  function automatic string trace_text(input logic [Window-1:0] trace, input int length);
    string text = "";
    for (int offset = 0; offset < length; offset++)
      text = {text, trace[Window-1-offset] === 1'b1 ? "1" : trace[Window-1-offset] === 1'b0 ? "0" : "x"};
    return text;
  endfunction

  task automatic check_count(input string name, input int window, input logic [6:0] read, input int flags);
    int expected;
    expected = flags < CountLimit ? flags : CountLimit;
    check(read === 7'(expected),
          $sformatf("window %0d %s count: expected %0d (%0d flagged cycles), got %0d", window, name, expected, flags, read));
  endtask

  task automatic close_slot;
    logic [Window-1:0] used;
    logic [Window-1:0] frame_expected;
    logic [Window-1:0] sdo_expected;
    logic [Window-1:0] sdo_care;
    string expected_text;

    if (observed == 0) return;
    used = ~('1 >> observed);
    frame_expected = slot > 0 ? {1'b1, {(Window - 1) {1'b0}}} : '0;
    sdo_expected = frame_expected;
    sdo_care = slot > 0 ? ~{1'b0, {14{1'b1}}, {(Window - 15) {1'b0}}} : '1;

    expected_text = trace_text(frame_expected, observed);
    check((frame_trace & used) === (frame_expected & used),
          $sformatf("slot %0d FRAME over %0d cycles: expected %s, got %s", slot, observed, expected_text,
                    trace_text(frame_trace, observed)));

    expected_text = trace_text(sdo_expected, observed);
    for (int offset = 1; offset < 15 && offset < observed && slot > 0; offset++) expected_text[offset] = "c";
    check((sdo_trace & used & sdo_care) === (sdo_expected & used & sdo_care),
          $sformatf("slot %0d SDO over %0d cycles: expected %s (c for count bits), got %s", slot, observed,
                    expected_text, trace_text(sdo_trace, observed)));
    observed = 0;
  endtask

  always @(negedge clk) begin
    int position;
    int offset;

    if (edge_count < release_edge) begin
      held_cycles++;
      if (sdo !== 1'b0 || frame !== 1'b0) noisy_cycles++;
    end else begin
      position = edge_count - release_edge;
      offset = position % Window;

      if (position == 0) begin
        check(noisy_cycles == 0 && held_cycles > 0,
              $sformatf("held in reset: expected SDO and FRAME low in all %0d cycles, got %0d cycles otherwise",
                        held_cycles, noisy_cycles));
        held_cycles = 0;
        noisy_cycles = 0;
      end

      if (offset == 0) slot = position / Window;
      frame_trace[Window-1-offset] = frame;
      sdo_trace[Window-1-offset] = sdo;
      observed = offset + 1;

      if (offset == 14 && slot > 0) begin
        check_count("cross-conduction", slot - 1, sdo_trace[Window-2-:7], counts[Xc][slot-1]);
        check_count("diode", slot - 1, sdo_trace[Window-9-:7], counts[Dio][slot-1]);
        frames_read++;
      end
      if (offset == Window - 1) close_slot();
    end
  end

  initial begin
    clear_counts();

    // first release, with flags lost in reset and in the synchronizer
    #1000 drop_test_enable();
    wait_edge(3);
    pulse(Xc, 2000, 500);
    pulse(Dio, 4000, 300);
    wait_edge(6);
    #3700 raise_test_enable();

    wait_cycle(0, 1);
    pulse(Xc, 9600, 300);
    pulse(Dio, 5000, 300);
    wait_cycle(0, 2);
    pulse(Xc, EarliestPhase, 300);
    pulse(Dio, LatestPhase, 300);
    wait_cycle(0, 10);
    pulse(Xc, 4321, 300);
    wait_cycle(0, 20);
    pulse(Dio, 7000, 2500);
    wait_cycle(0, 33);
    pulse(Xc, 9700, 2000);
    wait_cycle(0, 63);
    pulse(Xc, LatestPhase, 300);
    pulse(Dio, EarliestPhase, 300);

    scattered_singles(1, 0, Window - 1);
    pairs(2);
    every_cycle(3, 1, 2);
    together(4, 0, Window - 1);
    random_cycles(5, 0, Window - 2);
    every_cycle(6, 1, 1);

    // TEST_EN falls after window 6's frame, while window 7 is counting
    random_cycles(7, 0, 29);
    wait_cycle(7, 30);
    #4200 drop_test_enable();
    pulse(Xc, 5000, 300);
    wait_edge(edge_count + 3);
    pulse(Dio, 2000, 300);
    #6100 raise_test_enable();

    // a 2 ns drop while window 0's frame is on SDO
    scattered_singles(0, 1, Window - 1);
    random_cycles(1, 0, 6);
    wait_cycle(1, 8);
    pulse(Xc, 2500, 300);
    #2000 drop_test_enable();
    #2000 raise_test_enable();

    // counting after the drop, to the end of window 2's frame
    wait_cycle(0, 1);
    pulse(Dio, 7000, 300);
    together(0, 2, Window - 1);
    random_cycles(1, 0, Window - 1);
    scattered_singles(2, 0, Window - 1);
    wait_edge(release_edge + 4 * Window);

    check(frames_read == FramesPlanned, $sformatf("frames read: expected %0d, got %0d", FramesPlanned, frames_read));
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $display("logic_bench done");
    $finish(0);
  end

endmodule

`default_nettype wire
