// Self-checking testbench of the controller around an ideal second-order loop.
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int MAX_EVENTS = 256;
  localparam int STARTUP_CYCLES = 32;    // integrators held in reset after RSTN or EN

  // DUT
  logic        clk = 1'b0;
  logic        rstn = 1'b0;
  logic        en = 1'b0;
  logic [1:0]  tm = 2'b00;
  logic [1:0]  osr = 2'b00;
  logic        y = 1'b0;
  logic [18:0] dout;
  logic [3:0]  dmode;
  logic        drdy, bs, rsti, chop1, chop2, selz, selr;

  clista_ctrl dut (
    .clk, .rstn, .en, .tm, .osr, .y,
    .dout, .dmode, .drdy, .bs, .rsti, .chop1, .chop2, .selz, .selr
  );

  always #500 clk = ~clk;

  int cycle = 0;
  logic [1:0] tm_at_edge = 2'b00;
  int released_cycles = 0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    tm_at_edge <= tm;
    released_cycles <= rstn ? released_cycles + 1 : 0;
  end

  // MONITOR STATE
  logic decisions [0:1023];
  int   conversion_cycle = 0;
  real  conversion_u = 0.0;
  logic conversion_u_steady = 1'b1;
  int   chop_sum = 0, chop_moment = 0;
  logic previous_rsti = 1'b1;
  logic previous_converting = 1'b0;
  logic previous_test = 1'b0;
  logic previous_drdy = 1'b0;

  int chop_errors = 0, chop_checked = 0, chop_crossed = 0;
  int select_errors = 0, select_checked = 0;
  int bitstream_errors = 0, bitstream_ones = 0;
  int wide_drdy = 0;

  int   events = 0;
  int   event_cycle [0:MAX_EVENTS-1];
  int   event_dout [0:MAX_EVENTS-1];
  int   event_reference [0:MAX_EVENTS-1];
  int   event_dmode [0:MAX_EVENTS-1];
  int   event_length [0:MAX_EVENTS-1];
  real  event_u [0:MAX_EVENTS-1];
  real  event_error [0:MAX_EVENTS-1];
  logic event_u_steady [0:MAX_EVENTS-1];
  int   event_chop_sum [0:MAX_EVENTS-1];
  int   event_chop_moment [0:MAX_EVENTS-1];

  // IDEAL LOOP
  // Controls are latched 10 ns into the cycle as the phase-1 latches would,
  // the comparator strobes at 450 ns and the integrators move in phase 2.
  real u = 0.0;
  real v1 = 0.0, v2 = 0.0;
  real u_used, y_value;
  logic rsti_latched, selz_latched, selr_latched;
  logic decision = 1'b0;

  always @(posedge clk) begin
    #10;
    rsti_latched = rsti;
    selz_latched = selz;
    selr_latched = selr;

    #440;
    u_used = selz_latched ? 0.0 : (selr_latched ? 0.5 : u);
    decision = u_used + 4.0 * v1 + 4.0 * v2 >= 0.0;
    if (!rsti_latched) begin
      decisions[conversion_cycle] = decision;
      if (u_used != conversion_u) conversion_u_steady = 1'b0;
    end

    #10 y = decision;

    #40;
    if (rsti_latched) begin
      v1 = 0.0;
      v2 = 0.0;
    end else begin
      y_value = decision ? 1.0 : -1.0;
      v2 = v2 + 0.5 * v1;
      v1 = v1 + 0.5 * (u_used - y_value);
    end
  end

  function automatic int length_of(input logic [1:0] code);
    return 128 << code;
  endfunction

  function automatic logic thue_morse(input int n);
    return ^(n >> dut.CHOP_SHIFT);
  endfunction

  // MONITOR
  always @(posedge clk) begin : monitor
    int   n, reference, sign;
    real  estimate;
    logic expected_bs;

    #20;

    // chop sequence and its moments
    if (rsti === 1'b0) begin
      conversion_cycle = previous_rsti ? 0 : conversion_cycle + 1;
      if (conversion_cycle == 0) begin
        conversion_u = selz ? 0.0 : (selr ? 0.5 : u);
        conversion_u_steady = 1'b1;
        chop_sum = 0;
        chop_moment = 0;
      end
      if (chop1 !== thue_morse(conversion_cycle) || chop2 !== thue_morse(conversion_cycle))
        chop_errors++;
      sign = chop1 ? -1 : 1;
      chop_sum += sign;
      chop_moment += sign * conversion_cycle;
      chop_checked++;
      if (chop1 === 1'b1) chop_crossed++;
    end else if (rsti === 1'b1) begin
      if (chop1 !== 1'b0 || chop2 !== 1'b0) chop_errors++;
      chop_checked++;
    end else begin
      chop_errors++;
    end

    // mode selection
    if (released_cycles >= 3) begin
      if (selz !== (tm_at_edge == 2'b01) || selr !== (tm_at_edge == 2'b10)) select_errors++;
      select_checked++;
    end

    // bitstream of the cycle just ended
    expected_bs = previous_converting && previous_test ? decision : 1'b0;
    if (bs !== expected_bs) bitstream_errors++;
    if (bs === 1'b1) bitstream_ones++;

    // results
    if (drdy === 1'b1 && previous_drdy) wide_drdy++;
    if (drdy === 1'b1 && events < MAX_EVENTS) begin
      n = length_of(dmode[1:0]);
      reference = 0;
      for (int k = 0; k <= conversion_cycle && k < n; k++)
        reference += (n - 1 - k) * decisions[k];
      estimate = 2.0 * dout / (n * (n - 1) / 2.0) - 1.0;
      event_cycle[events] = cycle;
      event_dout[events] = dout;
      event_reference[events] = reference;
      event_dmode[events] = dmode;
      event_length[events] = conversion_cycle + 1;
      event_u[events] = conversion_u;
      event_error[events] = estimate - conversion_u;
      event_u_steady[events] = conversion_u_steady;
      event_chop_sum[events] = chop_sum;
      event_chop_moment[events] = chop_moment - (n - 1) * chop_sum;
      events++;
    end

    previous_drdy = drdy === 1'b1;
    previous_converting = rsti === 1'b0;
    previous_test = selz === 1'b1 || selr === 1'b1;
    previous_rsti = rsti !== 1'b0;
  end

  // CASE BOOKKEEPING
  int cases = 0;
  int failures = 0;

  task automatic report(input logic pass, input string name, input string detail);
    cases++;
    if (!pass) failures++;
    $display("%s  %s  (%s)", pass ? "PASS" : "FAIL", name, detail);
  endtask

  // Scenario actions happen 50 ns into a cycle, after the monitor.
  task automatic step(input int count);
    repeat (count) @(posedge clk);
    #50;
  endtask

  task automatic wait_drdy(input int limit, output logic seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      step(1);
      seen = drdy === 1'b1;
    end
  endtask

  function automatic logic result_good(input int index, input logic [3:0] mode);
    real bound;
    int  n;
    n = length_of(mode[1:0]);
    bound = 16.0 / (real'(n) * real'(n));
    return event_dmode[index] == mode && event_length[index] == n
      && event_dout[index] == event_reference[index] && event_u_steady[index]
      && event_error[index] <= bound && event_error[index] >= -bound;
  endfunction

  function automatic string describe(input int index);
    return $sformatf("cycle %0d, dmode %b, D %0d, reference %0d, cycles %0d, u %0.4f, error %0.3e Vref",
      event_cycle[index], event_dmode[index][3:0], event_dout[index], event_reference[index],
      event_length[index], event_u[index], event_error[index]);
  endfunction

  function automatic string outcome(input logic seen, input int index);
    if (seen) return describe(index);
    return "no DRDY";
  endfunction

  // SCENARIO
  real inputs [0:4] = '{-0.6, -0.25, 0.0, 0.37, 0.6};

  initial begin : scenario
    logic seen, pass;
    int   first, mark, start, low_cycle, count;
    logic reset_clean;

    // start-up from RSTN
    en = 1'b1;
    u = 0.2;
    step(3);
    rstn = 1'b1;
    mark = cycle;
    low_cycle = -1;
    for (int i = 0; i < 100 && low_cycle < 0; i++) begin
      step(1);
      if (rsti === 1'b0) low_cycle = cycle;
    end
    first = events;
    wait_drdy(200, seen);
    pass = low_cycle == mark + 2 + 1 + STARTUP_CYCLES + 2 && seen && events == first + 1
      && event_cycle[first] == low_cycle + 128 && result_good(first, 4'b0000);
    report(pass, $sformatf("start-up after RSTN: 2 release + 1 idle + %0d start-up + 2 reset cycles", STARTUP_CYCLES),
      $sformatf("first conversion cycle at %0d after release, %s", low_cycle - mark,
                outcome(seen, first)));

    // accuracy at every OSR
    for (int code = 0; code < 4; code++) begin
      for (int i = 0; i < 5; i++) begin
        u = inputs[i];
        osr = code[1:0];
        first = events;
        wait_drdy(2200, seen);
        pass = seen && events == first + 1 && result_good(first, {2'b00, code[1:0]});
        report(pass, $sformatf("decode N=%0d u=%0.2f within 16/N^2", length_of(code[1:0]), inputs[i]),
          outcome(seen, first));
      end
    end

    // three conversions, three DRDY pulses
    osr = 2'b00;
    u = 0.2;
    wait_drdy(2200, seen);
    wait_drdy(200, seen);
    mark = cycle;
    first = events;
    step(3 * 130 + 5);
    pass = events == first + 3 && wide_drdy == 0;
    for (int i = 0; i < 3 && pass; i++)
      pass = event_cycle[first + i] == mark + 130 * (i + 1) && result_good(first + i, 4'b0000)
        && event_dout[first + i] == event_dout[first];
    report(pass, "constant input: three conversions give three DRDY pulses",
      $sformatf("%0d pulses in %0d cycles, D %0d", events - first, 3 * 130 + 5, event_dout[first]));

    // TM changed right after DRDY
    u = 0.3;
    wait_drdy(200, seen);
    tm = 2'b01;
    mark = cycle;
    first = events;
    wait_drdy(400, seen);
    pass = seen && events == first + 1 && event_cycle[first] == mark + 131 && result_good(first, 4'b0100);
    report(pass, "TM 00 to 01 right after DRDY restarts, result tagged 01",
      outcome(seen, first));

    tm = 2'b10;
    mark = cycle;
    first = events;
    wait_drdy(400, seen);
    pass = seen && events == first + 1 && event_cycle[first] == mark + 131 && result_good(first, 4'b1000);
    report(pass, "TM 01 to 10 right after DRDY restarts, result tagged 10",
      outcome(seen, first));

    // OSR changed mid-conversion
    tm = 2'b00;
    osr = 2'b01;
    wait_drdy(400, seen);
    step(100);
    osr = 2'b00;
    mark = cycle;
    first = events;
    wait_drdy(600, seen);
    pass = seen && events == first + 1 && event_cycle[first] == mark + 131 && result_good(first, 4'b0000);
    report(pass, "OSR 01 to 00 mid-conversion aborts, result tagged 00",
      outcome(seen, first));

    // TM changed in the last conversion cycle
    u = -0.4;
    wait_drdy(200, seen);
    step(129);
    start = conversion_cycle;
    tm = 2'b10;
    mark = cycle;
    first = events;
    wait_drdy(400, seen);
    pass = start == 127 && seen && events == first + 1 && event_cycle[first] == mark + 131
      && result_good(first, 4'b1000);
    report(pass, "TM 00 to 10 in the last cycle aborts, result tagged 10",
      $sformatf("changed in conversion cycle %0d, %s", start, outcome(seen, first)));

    // TM 11 converts as normal
    tm = 2'b11;
    u = 0.45;
    first = events;
    wait_drdy(400, seen);
    pass = seen && events == first + 1 && result_good(first, 4'b1100);
    report(pass, "TM 11 converts the input", outcome(seen, first));

    // start-up from EN
    tm = 2'b00;
    u = 0.1;
    wait_drdy(400, seen);
    step(40);
    en = 1'b0;
    first = events;
    reset_clean = 1'b1;
    for (int i = 0; i < 10; i++) begin
      step(1);
      if (rsti !== 1'b1 || drdy !== 1'b0 || chop1 !== 1'b0) reset_clean = 1'b0;
    end
    en = 1'b1;
    mark = cycle;
    low_cycle = -1;
    for (int i = 0; i < 100 && low_cycle < 0; i++) begin
      step(1);
      if (rsti === 1'b0) low_cycle = cycle;
    end
    count = events - first;
    wait_drdy(200, seen);
    pass = reset_clean && count == 0 && low_cycle == mark + 1 + STARTUP_CYCLES + 2 && seen && events == first + 1
      && event_cycle[first] == low_cycle + 128 && result_good(first, 4'b0000);
    report(pass, $sformatf("EN low aborts and holds reset, EN high gives 1 idle + %0d start-up + 2 reset cycles",
      STARTUP_CYCLES),
      $sformatf("first conversion cycle at %0d after EN, %s", low_cycle - mark,
                outcome(seen, first)));

    // reset values while RSTN is low
    step(30);
    rstn = 1'b0;
    #1;
    pass = rsti === 1'b1 && chop1 === 1'b0 && chop2 === 1'b0 && drdy === 1'b0 && dout === '0
      && dmode === '0 && bs === 1'b0 && selz === 1'b0 && selr === 1'b0;
    step(3);
    pass = pass && rsti === 1'b1 && drdy === 1'b0 && dout === '0;
    report(pass, "RSTN clears results and holds the integrators in reset",
      $sformatf("rsti %b chop %b%b drdy %b dout %0d", rsti, chop1, chop2, drdy, dout));
    rstn = 1'b1;
    step(10);

    // sequences over the whole run
    pass = chop_errors == 0 && chop_checked > 10000 && chop_crossed > 1000;
    report(pass, "chop signs are Thue-Morse of n >> CHOP_SHIFT in conversion, +1 in reset",
      $sformatf("%0d errors in %0d cycles, %0d crossed", chop_errors, chop_checked, chop_crossed));

    pass = events > 0;
    for (int i = 0; i < events; i++)
      if (event_chop_sum[i] != 0 || event_chop_moment[i] != 0) pass = 1'b0;
    report(pass, "chop sum and weighted sum vanish in every completed conversion",
      $sformatf("%0d conversions", events));

    pass = select_errors == 0 && select_checked > 1000;
    report(pass, "SELZ and SELR follow TM", $sformatf("%0d errors in %0d cycles", select_errors, select_checked));

    pass = bitstream_errors == 0 && bitstream_ones > 50;
    report(pass, "BS carries d[k] in the test modes and stays low otherwise",
      $sformatf("%0d errors, %0d ones", bitstream_errors, bitstream_ones));

    pass = wide_drdy == 0;
    report(pass, "DRDY lasts one cycle", $sformatf("%0d wide pulses", wide_drdy));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
