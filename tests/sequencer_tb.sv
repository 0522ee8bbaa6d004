// Self-checking bench of the sleep and wake sequencer against a model of its state table.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;
  localparam real HOST_DELAY = 12.0;  // host inputs move 8 ns before the edge that samples them
  localparam int WAIT_LIMIT = 8;      // edges allowed for READY before a case gives up

  logic clk = 1'b0;
  logic rst_n;
  logic sleep_req = 1'b0;
  logic access = 1'b0;                // host access strobe, sampled by the macro on the same edge
  logic sleep, iso, ready;

  int failures = 0;
  int unknown_outputs = 0;
  real ready_worst = 0.0;
  real ready_rise = -1.0;
  real iso_rise = -1.0;
  string case_name;

  buka_sequencer dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep_req(sleep_req),
    .sleep    (sleep),
    .iso      (iso),
    .ready    (ready)
  );

  // CLOCK
  // First edge at 10 ns, then every 20 ns.
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge ready) ready_rise = $realtime;
  always @(posedge iso) iso_rise = $realtime;

  // REFERENCE MODEL
  // The table as two counters: how deep into the entry the macro is (0 awake, 3 asleep), and
  // how many edges a wake still needs before READY.
  int entry_depth = 0;
  int wake_edges = 4;

  always @(negedge rst_n) begin
    entry_depth = 0;
    wake_edges = 4;
  end

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      entry_depth = 0;
      wake_edges = 4;
    end else if (wake_edges > 0) begin
      wake_edges = wake_edges - 1;
    end else if (entry_depth == 3 && !sleep_req) begin
      entry_depth = 0;
      wake_edges = 2;
    end else if (sleep_req) begin
      entry_depth = (entry_depth < 3) ? entry_depth + 1 : 3;
    end else begin
      entry_depth = 0;
    end
  end

  function automatic logic model_sleep();
    return entry_depth == 3;
  endfunction

  function automatic logic model_iso();
    return entry_depth >= 2 || wake_edges > 0;
  endfunction

  function automatic logic model_ready();
    return entry_depth == 0 && wake_edges == 0;
  endfunction

  // CHECKS
  task automatic fail(input string signal, input logic expected, input logic got);
    failures++;
    $display("FAIL at %0.3f ns, case %s: %s expected %b, got %b", $realtime, case_name, signal, expected, got);
  endtask

  task automatic fail_note(input string what);
    failures++;
    $display("FAIL at %0.3f ns, case %s: %s", $realtime, case_name, what);
  endtask

  task automatic check_known();
    if ($isunknown(sleep)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns, case %s: sleep is %b", $realtime, case_name, sleep);
    end
    if ($isunknown(iso)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns, case %s: iso is %b", $realtime, case_name, iso);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns, case %s: ready is %b", $realtime, case_name, ready);
    end
  endtask

  task automatic check_model();
    check_known();
    if (sleep !== model_sleep()) fail("sleep", model_sleep(), sleep);
    if (iso !== model_iso()) fail("iso", model_iso(), iso);
    if (ready !== model_ready()) fail("ready", model_ready(), ready);
  endtask

  task automatic expect_outputs(input logic want_sleep, input logic want_iso, input logic want_ready);
    if (sleep !== want_sleep) fail("sleep", want_sleep, sleep);
    if (iso !== want_iso) fail("iso", want_iso, iso);
    if (ready !== want_ready) fail("ready", want_ready, ready);
  endtask

  // Compared 1 ns after every edge and again at mid-period.
  always @(posedge clk) begin
    #1 check_model();
  end

  always @(negedge clk) check_model();

  // Read before the state register updates, so READY is the level the access is launched under.
  always @(posedge clk) begin
    if (access === 1'b1 && ready !== 1'b1) fail("ready under an access", 1'b1, ready);
  end

  // HOST STEPS
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic start_case(input string name);
    case_name = name;
    $display("case %s at %0.3f ns", name, $realtime);
  endtask

  // Leaves the macro asleep, with sleep_req still high, 0.5 ns after an edge.
  task automatic enter_sleep();
    @(posedge clk);
    #(HOST_DELAY) sleep_req = 1'b1;
    edges(4);
    #0.5;
    if (sleep !== 1'b1) fail_note("macro did not reach sleep");
  endtask

  // Edges from the current time until READY is high 1 ns after one; 0 if it never is.
  task automatic count_edges_to_ready(output int count);
    count = 0;
    for (int edge_index = 1; edge_index <= WAIT_LIMIT && count == 0; edge_index++) begin
      @(posedge clk);
      #1;
      if (ready === 1'b1) count = edge_index;
    end
  endtask

  // sleep_req falls `offset` after an edge; READY must rise on the third edge, counting the
  // edge that samples the release as the first.
  task automatic release_at(input real offset);
    real released;
    int count;

    start_case($sformatf("release_%0.1fns_after_edge", offset));
    enter_sleep();
    edges(2);
    #(offset) sleep_req = 1'b0;
    released = $realtime;
    ready_rise = -1.0;
    count_edges_to_ready(count);
    if (count == 0) begin
      fail_note("READY did not rise after the release");
      ready_worst = 1000.0;
    end else begin
      if (count != 3) fail_note($sformatf("READY rose on edge %0d after the release, not the third", count));
      if (ready_rise - released > ready_worst) ready_worst = ready_rise - released;
      $display("  sleep_req fell at %0.3f ns, READY rose at %0.3f ns", released, ready_rise);
    end
    edges(2);
  endtask

  // rst_n rises mid-period; READY must rise on the fourth edge after it.
  task automatic release_reset();
    int count;

    @(posedge clk);
    #(PERIOD / 2) rst_n = 1'b1;
    count_edges_to_ready(count);
    if (count != 4) fail_note($sformatf("READY rose on edge %0d after the reset, not the fourth", count));
  endtask

  // Outputs at the WAKE_4 levels, and known, at several points while rst_n is low.
  task automatic hold_reset(input int points);
    repeat (points) begin
      #3.7;
      check_known();
      expect_outputs(1'b0, 1'b1, 1'b0);
    end
  endtask

  // CASES
  initial begin
    real launch;
    real e1;
    int count;

    // Reset from time 0, released 5 ns before the third edge.
    rst_n = 1'b0;
    start_case("reset_from_start");
    #0.1;
    check_known();
    hold_reset(8);
    #(45.0 - $realtime) rst_n = 1'b1;
    count_edges_to_ready(count);
    if (count != 4) fail_note($sformatf("READY rose on edge %0d after the reset, not the fourth", count));
    edges(2);

    // Sleep requested with an access on the same edge: the access is launched with READY high,
    // and ISO must stay low through its cycle and rise only on the edge after it.
    start_case("entry_with_access");
    @(posedge clk);
    #(HOST_DELAY);
    sleep_req = 1'b1;
    access = 1'b1;
    if (ready !== 1'b1) fail("ready at request", 1'b1, ready);
    #7.5;
    if (ready !== 1'b1) fail("ready before the sampling edge", 1'b1, ready);
    iso_rise = -1.0;
    @(posedge clk);
    launch = $realtime;
    #1;
    expect_outputs(1'b0, 1'b0, 1'b0);
    #(HOST_DELAY - 1) access = 1'b0;
    #(PERIOD - HOST_DELAY - 0.5);
    if (iso !== 1'b0) fail("iso before the edge after the access", 1'b0, iso);
    @(posedge clk);
    e1 = $realtime;
    #1;
    expect_outputs(1'b0, 1'b1, 1'b0);
    if (iso_rise < 0) fail_note("ISO did not rise");
    else if (iso_rise < e1) fail_note($sformatf("ISO rose at %0.3f ns, before the edge at %0.3f ns", iso_rise, e1));
    if (iso_rise > e1) fail_note($sformatf("ISO rose at %0.3f ns, after the edge at %0.3f ns", iso_rise, e1));
    $display("  access launched at %0.3f ns, ISO rose at %0.3f ns", launch, iso_rise);
    @(posedge clk);
    #1 expect_outputs(1'b1, 1'b1, 1'b0);
    edges(2);
    #(HOST_DELAY) sleep_req = 1'b0;
    count_edges_to_ready(count);
    if (count != 3) fail_note($sformatf("READY rose on edge %0d after the release, not the third", count));
    edges(2);

    // Requests of one and two cycles cancel on the edge that samples sleep_req low.
    start_case("cancel_one_cycle");
    @(posedge clk);
    #(HOST_DELAY) sleep_req = 1'b1;
    @(posedge clk);
    #1 expect_outputs(1'b0, 1'b0, 1'b0);
    #(HOST_DELAY - 1) sleep_req = 1'b0;
    @(posedge clk);
    #1 expect_outputs(1'b0, 1'b0, 1'b1);
    edges(2);

    start_case("cancel_two_cycles");
    @(posedge clk);
    #(HOST_DELAY) sleep_req = 1'b1;
    edges(1);
    #1 expect_outputs(1'b0, 1'b0, 1'b0);
    @(posedge clk);
    #1 expect_outputs(1'b0, 1'b1, 1'b0);
    #(HOST_DELAY - 1) sleep_req = 1'b0;
    @(posedge clk);
    #1 expect_outputs(1'b0, 1'b0, 1'b1);
    edges(2);

    // Release at each position in the period, down to 0.5 ns of setup.
    release_at(0.5);
    release_at(5.0);
    release_at(10.0);
    release_at(15.0);
    release_at(18.0);
    release_at(19.5);

    // Reset while asleep, sleep_req dropped during the reset.
    start_case("reset_in_sleep");
    enter_sleep();
    edges(1);
    #7.0 rst_n = 1'b0;
    #0.01;
    expect_outputs(1'b0, 1'b1, 1'b0);
    hold_reset(3);
    sleep_req = 1'b0;
    hold_reset(8);
    release_reset();
    edges(2);

    // Reset two edges into a release, while WAKE_1 counts down.
    start_case("reset_while_waking");
    enter_sleep();
    edges(1);
    #(HOST_DELAY) sleep_req = 1'b0;
    edges(2);
    #5.0 rst_n = 1'b0;
    #0.01;
    expect_outputs(1'b0, 1'b1, 1'b0);
    hold_reset(6);
    release_reset();
    edges(2);

    // FIGURES
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ready_ns = %0.3f", ready_worst);
    $finish;
  end

  // A hung case prints no figures.
  initial begin
    #20000;
    $display("FAIL at %0.3f ns, case %s: bench timed out", $realtime, case_name);
    $finish;
  end

endmodule
