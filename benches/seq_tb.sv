// seq_tb: self-checking bench of giastep_seq against a reference model.
//
// The model is written from the sequencer's described behaviour, not from its RTL:
//   - code is latched on a rising clk with le = 1;
//   - pd = 1 forces b = 6'h3F at once, without waiting for the clock;
//   - after pd falls, b takes the latched code on the second rising edge (two-flop synchroniser);
//   - rst_n = 0 sets the latch to 6'h3F and the synchroniser to powered-down.
// The clock is 100 MHz. Inputs change on a 0.1 ns grid inside the period, never on a clock edge
// (rising at tick 0, falling at tick 50). b is compared with the model 0.05 ns after each rising
// edge, 0.05 ns after every input change (pd rising included) and 0.05 ns before each rising edge.
//
// A second instance runs the reset test: with code floating and le, pd low, rst_n is asserted and
// released, and every x or z bit of b from the assertion on is counted.
//
// Prints, as "name = number": failures (mismatches with the model), checked_cycles (cycles with
// at least two comparisons) and reset_unknowns (x or z output bits in the reset test).

`timescale 1ns / 10ps

module seq_tb;

  localparam real PERIOD_NS = 10.0;       // 100 MHz
  localparam int  TICKS = 100;            // a period on the 0.1 ns grid
  localparam int  FALLING_TICK = TICKS / 2;
  localparam int  RANDOM_CYCLES = 2000;
  localparam int  SHOWN = 20;             // mismatches printed in full
  localparam int  RESET_TEST_CYCLES = 20; // cycles watched after the reset test's release

  // ---------------------------------------------------------------- device under test
  logic       clk = 1'b0;
  logic       rst_n, le, pd;
  logic [5:0] code;
  logic [5:0] b;

  giastep_seq dut (.clk(clk), .rst_n(rst_n), .le(le), .pd(pd), .code(code), .b(b));

  always #(PERIOD_NS / 2) clk = ~clk;   // rising at 5 ns + k * 10 ns

  // ---------------------------------------------------------------- reference model
  logic [5:0] m_latch;   // the code register
  int         m_edges;   // rising edges counted since pd fell or reset released, up to 2
  bit         m_known;   // the model's state is defined once reset has been asserted

  function automatic logic [5:0] m_b();
    return (pd || m_edges < 2) ? 6'h3F : m_latch;
  endfunction

  // Inputs never change at a rising edge, so the values read here are the ones held before it.
  always @(posedge clk) begin
    if (rst_n) begin
      if (le)
        m_latch = code;
      if (!pd && m_edges < 2)
        m_edges = m_edges + 1;
    end
  end

  // ---------------------------------------------------------------- checking
  int failures = 0;
  int checked_cycles = 0;
  int cycle_checks = 0;

  task automatic check(input string where);
    if (m_known) begin
      cycle_checks = cycle_checks + 1;
      if (b !== m_b()) begin
        failures = failures + 1;
        if (failures <= SHOWN)
          $display("mismatch at %0.2f ns (%0s): b %h, model %h (pd %b rst_n %b le %b)",
                   $realtime, where, b, m_b(), pd, rst_n, le);
      end
    end
  endtask

  // A cycle counts when it was compared at least twice (after its edge and before the next).
  always @(posedge clk) begin
    if (cycle_checks >= 2)
      checked_cycles = checked_cycles + 1;
    cycle_checks = 0;
  end

  // ---------------------------------------------------------------- stimulus
  // Events of the coming cycle, by tick: pd and rst_n take a value, le and code take a value.
  logic [1:0] ev_pd  [TICKS];   // 2'b0v: none, 2'b1v: pd becomes v
  logic [1:0] ev_rst [TICKS];   // the same for rst_n
  logic [7:0] ev_in  [TICKS];   // {set, le, code}

  task automatic clear_events();
    for (int t = 0; t < TICKS; t++) begin
      ev_pd[t] = 2'b00;
      ev_rst[t] = 2'b00;
      ev_in[t] = 8'h00;
    end
  endtask

  task automatic at_pd(input int tick, input logic value);
    ev_pd[tick] = {1'b1, value};
  endtask

  task automatic at_rst(input int tick, input logic value);
    ev_rst[tick] = {1'b1, value};
  endtask

  task automatic at_in(input int tick, input logic le_value, input logic [5:0] code_value);
    ev_in[tick] = {1'b1, le_value, code_value};
  endtask

  // The model's asynchronous part follows the bench's own drive of pd and rst_n.
  task automatic drive_pd(input logic value);
    pd = value;
    if (value)
      m_edges = 0;
  endtask

  task automatic drive_rst(input logic value);
    rst_n = value;
    if (!value) begin
      m_latch = 6'h3F;
      m_edges = 0;
      m_known = 1'b1;
    end
  endtask

  // One period, started just after a rising edge: the scheduled events, each followed by a
  // comparison, then wait for the next rising edge. Events at tick 0 or at the falling edge are
  // refused: nothing changes on an edge.
  task automatic run_cycle();
    bit changed;
    if (ev_pd[0][1] || ev_rst[0][1] || ev_in[0][7] ||
        ev_pd[FALLING_TICK][1] || ev_rst[FALLING_TICK][1] || ev_in[FALLING_TICK][7])
      $fatal(1, "seq_tb: an event was scheduled on a clock edge");
    #0.05 check("after the rising edge");
    #0.05;
    for (int t = 1; t < TICKS; t++) begin
      changed = ev_pd[t][1] | ev_rst[t][1] | ev_in[t][7];
      if (ev_rst[t][1]) drive_rst(ev_rst[t][0]);
      if (ev_pd[t][1]) drive_pd(ev_pd[t][0]);
      if (ev_in[t][7]) begin
        le = ev_in[t][6];
        code = ev_in[t][5:0];
      end
      #0.05;
      if (changed) check("after an input change");
      if (t == TICKS - 1)
        check("before the rising edge");
      else
        #0.05;
    end
    @(posedge clk);
    clear_events();
  endtask

  task automatic quiet_cycles(input int n);
    repeat (n) run_cycle();
  endtask

  // the tick of a random event: anywhere in the period but on its two edges
  integer seed = 32'd20240917;

  function automatic int random_tick();
    int t;
    t = 1 + {$random(seed)} % (TICKS - 1);
    if (t == FALLING_TICK)
      t = t + 1;
    return t;
  endfunction

  function automatic logic [5:0] random_code();
    return $random(seed);
  endfunction

  // wake with a code loaded: le pulse, pd low, and two edges
  task automatic settle_with(input logic [5:0] value);
    at_in(30, 1'b1, value);
    run_cycle();
    at_in(30, 1'b0, ~value);
    quiet_cycles(2);
  endtask

  int t;
  logic [5:0] c;
  bit main_done = 1'b0;

  initial begin
    rst_n = 1'b1;
    le = 1'b0;
    pd = 1'b0;
    code = 6'h00;
    m_latch = 6'h3F;
    m_edges = 0;
    m_known = 1'b0;
    clear_events();

    // power-up: reset asserted before the first edge, held three cycles with a load presented
    #1.3 drive_rst(1'b0);
    #0.05 check("after reset asserted");
    le = 1'b1;
    code = 6'h15;
    @(posedge clk);
    quiet_cycles(2);
    at_rst(37, 1'b1);
    run_cycle();
    // the load presented at release is taken on the first edge, shown on the second
    quiet_cycles(3);
    at_in(20, 1'b0, 6'h2A);
    quiet_cycles(2);

    // every code loaded with le, pd low; a code presented with le low is not taken
    for (int k = 0; k < 64; k++) begin
      at_in(30, 1'b1, k[5:0]);
      run_cycle();
      at_in(30, 1'b0, ~k[5:0]);
      run_cycle();
    end

    // le during power-down: the code is latched, b stays 6'h3F until the second edge after pd falls
    settle_with(6'h05);
    at_pd(40, 1'b1);
    run_cycle();
    at_in(60, 1'b1, 6'h2A);
    run_cycle();
    at_in(60, 1'b0, 6'h11);
    quiet_cycles(2);
    at_pd(70, 1'b0);
    quiet_cycles(4);

    // pd falling (and rising) at every phase of the clock: every third tick, edges excepted
    for (t = 1; t < TICKS; t = t + 3) begin
      if (t == FALLING_TICK)
        continue;
      c = random_code();
      settle_with(c);
      at_pd(TICKS - t, 1'b1);
      run_cycle();
      run_cycle();
      at_pd(t, 1'b0);
      quiet_cycles(4);
    end
    // and at the ticks next to each edge
    for (int k = 0; k < 4; k++) begin
      t = (k == 0) ? 1 : (k == 1) ? TICKS - 1 : (k == 2) ? FALLING_TICK - 1 : FALLING_TICK + 1;
      settle_with(random_code());
      at_pd(t, 1'b1);
      run_cycle();
      at_pd(t, 1'b0);
      quiet_cycles(4);
    end

    // a pd pulse inside one period: b forced at once, and two edges again before the code returns
    settle_with(6'h0F);
    at_pd(20, 1'b1);
    at_pd(22, 1'b0);
    quiet_cycles(4);

    // pd rising again between the first and second edge of a wake restarts the count
    settle_with(6'h33);
    at_pd(45, 1'b1);
    run_cycle();
    at_pd(45, 1'b0);
    run_cycle();
    at_pd(80, 1'b1);
    run_cycle();
    at_pd(15, 1'b0);
    quiet_cycles(4);

    // reset in mid-operation, at several phases: latch to 6'h3F, synchroniser to powered-down.
    // A load presented during reset is not taken. At release either a load is presented, taken on
    // the first edge and shown on the second, or none is, and the latch shows its reset value.
    for (int k = 0; k < 9; k++) begin
      t = 7 + 11 * k;   // 7, 18, .. 95: none on the falling edge
      c = random_code();
      settle_with(c == 6'h3F ? 6'h00 : c);
      at_rst(t, 1'b0);
      at_in(t + 3, 1'b1, 6'h01);
      run_cycle();
      at_rst(TICKS - t, 1'b1);
      if (k % 2)
        at_in(TICKS - t + (t < FALLING_TICK ? 1 : -1), 1'b1, random_code());
      else
        at_in(TICKS - t + (t < FALLING_TICK ? 1 : -1), 1'b0, 6'h00);
      run_cycle();
      at_in(10, 1'b0, 6'h00);
      quiet_cycles(3);
    end

    // reset during power-down, released before pd falls
    settle_with(6'h2D);
    at_pd(25, 1'b1);
    run_cycle();
    at_rst(35, 1'b0);
    run_cycle();
    at_rst(65, 1'b1);
    at_in(75, 1'b1, 6'h12);
    run_cycle();
    at_in(75, 1'b0, 6'h00);
    at_pd(85, 1'b0);
    quiet_cycles(4);

    // random sequences with a fixed seed
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      if ({$random(seed)} % 10 < 3)
        at_in(random_tick(), {$random(seed)} % 2, random_code());
      if (!rst_n) begin
        if ({$random(seed)} % 10 < 4)
          at_rst(random_tick(), 1'b1);
      end else if ({$random(seed)} % 200 == 0)
        at_rst(random_tick(), 1'b0);
      if (!pd) begin
        if ({$random(seed)} % 100 < 8)
          at_pd(random_tick(), 1'b1);
      end else if ({$random(seed)} % 100 < 35)
        at_pd(random_tick(), 1'b0);
      // now and then a 0.1 ns pd pulse (or gap) somewhere in the period
      if ({$random(seed)} % 100 < 3) begin
        t = random_tick();
        if (t < TICKS - 2 && !ev_pd[t][1] && !ev_pd[t + 1][1] && t + 1 != FALLING_TICK) begin
          at_pd(t, ~pd);
          at_pd(t + 1, pd);
        end
      end
      run_cycle();
    end

    main_done = 1'b1;
  end

  // ---------------------------------------------------------------- reset test
  logic       r_rst_n;
  logic [5:0] r_b;
  wire  [5:0] r_code;   // left floating: nothing may reach b from it while le is low
  int         reset_unknowns = 0;
  bit         reset_done = 1'b0;

  giastep_seq dut_reset (.clk(clk), .rst_n(r_rst_n), .le(1'b0), .pd(1'b0), .code(r_code), .b(r_b));

  initial begin
    r_rst_n = 1'b1;
    #2.3 r_rst_n = 1'b0;
    // from the assertion on, every 0.5 ns through reset and twenty cycles after release
    repeat (int'(3 * PERIOD_NS / 0.5)) begin
      #0.05 reset_unknowns = reset_unknowns + count_unknown(r_b);
      #0.45;
    end
    r_rst_n = 1'b1;
    repeat (int'(RESET_TEST_CYCLES * PERIOD_NS / 0.5)) begin
      #0.05 reset_unknowns = reset_unknowns + count_unknown(r_b);
      #0.45;
    end
    reset_done = 1'b1;
  end

  function automatic int count_unknown(input logic [5:0] value);
    int n = 0;
    for (int i = 0; i < 6; i++)
      if ($isunknown(value[i]))
        n = n + 1;
    return n;
  endfunction

  // ---------------------------------------------------------------- end
  initial begin
    wait (main_done && reset_done);
    $display("failures = %0d", failures);
    $display("checked_cycles = %0d", checked_cycles);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
