// tb_fsm: the trim state machine's own bench (rtl/rt_trim.sv against tests/fsm/rt_macro_bhv.sv,
// the macro's port in behaviour). CLK has the macro benches' 5 ns period; T_ACC, the model's
// read access, is set by tests/fsm/run.sh (4.0 ns and 1.9 ns). Each case starts the model from
// power-up (the array opposite the checkerboard) and resets the state machine, then counts its
// checks. A failing case prints 'fsm miss: <case>: <reason>' (its first failing check), a passing
// one 'fsm case <case>: pass, N checks'; the run ends with the summary line that run.sh reads.
// Every case ends with the model's counts of breaches of the port's rules: none allowed, but for
// the TRIM change that a reset makes during an access, which the state machine's header documents.
`timescale 1ns / 1ps
module tb_fsm;
  parameter real T_ACC = 4.0;

  localparam real        TP         = 5.0;    // CLK period, ns
  localparam logic [3:0] ROW0       = 4'd12;  // rt_trim's defaults, checked at time 0
  localparam logic [2:0] RESET_CODE = 3'd3;
  localparam int         MAX_CYC    = 100;    // a whole search is 53 cycles from its start

  // the model's ways to fail (rt_macro_bhv)
  localparam int F_ALL = 0, F_WORD = 1, F_BIT = 2, F_STUCK = 3, F_BIT0 = 4, F_LAST = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       u_cen = 1'b1, u_wen = 1'b1;
  logic [5:0] u_a = '0;
  logic [3:0] u_d = '0;
  logic       cen, wen;
  logic [5:0] a;
  logic [3:0] d, q;
  logic [2:0] trim;
  logic       busy, done, fail, sat;
  logic [2:0] first;

  always #(TP / 2) clk = ~clk;

  rt_trim dut (
      .clk, .rst_n, .start, .u_cen, .u_wen, .u_a, .u_d,
      .cen, .wen, .a, .d, .trim, .q, .busy, .done, .fail, .sat, .first
  );

  // The macro sees the state machine's outputs a clock-to-output after CLK's edges, as from the
  // synthesised logic: T_CO, about the least the flow times at the fast corner (flow/, hold slack
  // against the macro's 0.3 ns hold window). The model's hold window is the SDC's 0.3 ns (from
  // rt_ctrl's input cells, 0.18 ns at ss); its setup window stays 1.0 ns.
  localparam real T_CO = 0.4;
  logic       m_cen, m_wen;
  logic [5:0] m_a;
  logic [3:0] m_d;
  logic [2:0] m_trim;
  assign #(T_CO) {m_cen, m_wen, m_a, m_d, m_trim} = {cen, wen, a, d, trim};

  rt_macro_bhv #(.T_ACC(T_ACC), .T_HD(0.3)) m (
      .CLK(clk), .CEN(m_cen), .WEN(m_wen), .A(m_a), .D(m_d), .Q(q), .TRIM(m_trim)
  );

  // ---------------------------------------------------------------- the search's words
  function automatic logic [5:0] waddr(input int w);
    return {ROW0 + 4'(w), 2'(w)};
  endfunction
  // word w holds D[i] = (w + i) mod 2
  function automatic logic [3:0] wdata(input int w);
    return w[0] ? 4'b0101 : 4'b1010;
  endfunction
  function automatic logic [2:0] latched(input int k);
    return (k >= 5) ? 3'd7 : 3'(k + 3);
  endfunction

  // ---------------------------------------------------------------- cases and checks
  string cname, c_reason;
  int c_checks, c_fails, trim_allow;
  int n_cases = 0, n_failures = 0, n_checks = 0;

  task automatic check(input bit ok, input string what);
    c_checks++;
    if (!ok) begin
      c_fails++;
      if (c_reason == "") c_reason = what;
    end
  endtask

  // the model's rules, checked as part of every case
  task automatic check_rules();
    check(m.n_setup == 0, $sformatf("%0d setup breaches, first: %s at %.2f ns", m.n_setup,
                                    m.first_viol, m.t_first_viol));
    check(m.n_hold == 0, $sformatf("%0d hold breaches, first: %s at %.2f ns", m.n_hold,
                                   m.first_viol, m.t_first_viol));
    check(m.n_trim <= trim_allow, $sformatf("%0d TRIM changes during an access, first: %s at %.2f ns",
                                            m.n_trim, m.first_viol, m.t_first_viol));
    check(m.n_x == 0, $sformatf("%0d unknown inputs at an access, first: %s at %.2f ns", m.n_x,
                                m.first_viol, m.t_first_viol));
    check(m.n_toggle == 0, $sformatf("%0d reads that repeat a bit of the read before, first: %s at %.2f ns",
                                     m.n_toggle, m.first_viol, m.t_first_viol));
    check(m.n_noflip == 0, $sformatf("%0d writes that do not flip every cell, first: %s at %.2f ns",
                                     m.n_noflip, m.first_viol, m.t_first_viol));
  endtask

  // power-up of the model, with its failure, and a reset of the state machine
  task automatic begin_case(input string name, input int k, input int mode, input int w,
                            input int b);
    cname = $sformatf("%s/%.1fns", name, T_ACC);
    c_checks = 0;
    c_fails = 0;
    c_reason = "";
    trim_allow = 0;
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    u_cen = 1'b1;
    u_wen = 1'b1;
    m.power_up();
    m.set_fail(k, mode, waddr(w), b);
    repeat (2) @(negedge clk);
    #(TP / 4) rst_n = 1'b1;  // released away from both edges
    @(negedge clk);
    check(busy === 1'b0 && done === 1'b0 && fail === 1'b0 && sat === 1'b0,
          "status after reset is not idle (busy, done, fail, sat all 0)");
    check(trim === RESET_CODE, $sformatf("TRIM after reset is %0d, not RESET_CODE", trim));
  endtask

  task automatic end_case();
    repeat (3) @(negedge clk);  // any read's data has arrived
    check_rules();
    n_cases++;
    n_checks += c_checks;
    if (c_fails != 0) begin
      n_failures++;
      $display("fsm miss: %s: %s (%0d of %0d checks failed)", cname, c_reason, c_fails, c_checks);
    end else $display("fsm case %s: pass, %0d checks", cname, c_checks);
  endtask

  // ---------------------------------------------------------------- the user's port
  // one access, driven on CLK's fall and taken at the rise after it; a read's Q is taken at the
  // next rise, one period after its own
  task automatic user_write(input logic [5:0] addr, input logic [3:0] data);
    @(negedge clk);
    u_cen = 1'b0;
    u_wen = 1'b0;
    u_a   = addr;
    u_d   = data;
    @(negedge clk);
    u_cen = 1'b1;
    u_wen = 1'b1;
    check(m.last_a === addr && m.last_wen === 1'b0 && m.mem[addr] === data,
          $sformatf("the user's write of %b to A=%0d did not reach the model", data, addr));
  endtask

  task automatic user_read(input logic [5:0] addr, input logic [3:0] want, input bit right);
    @(negedge clk);
    u_cen = 1'b0;
    u_wen = 1'b1;
    u_a   = addr;
    @(negedge clk);
    u_cen = 1'b1;
    check(m.last_a === addr && m.last_wen === 1'b1,
          $sformatf("the user's read of A=%0d did not reach the model", addr));
    check(m.last_trim === trim, "the user's read was not made at the TRIM the state machine drives");
    @(posedge clk);
    if (right) check(q === want, $sformatf("the user's read of A=%0d gave %b, not %b", addr, q, want));
  endtask

  // ---------------------------------------------------------------- the search, as the port sees it
  // every rise while busy: writes of the four words in order, then reads of the four words in
  // order at TRIM = read number / 4, CEN high otherwise; a signature of all the port's inputs
  bit mon_on = 1'b0;
  int mon_wr, mon_rd, mon_cyc, mon_err;
  string mon_msg;
  longint unsigned mon_sig;

  task automatic mon_error(input string what);
    mon_err++;
    if (mon_msg == "") mon_msg = what;
  endtask

  always @(posedge clk)
    if (mon_on && busy === 1'b1) begin
      mon_cyc++;
      mon_sig = mon_sig * 64'd1000003 + 64'({cen, wen, a, d, trim});
      if (cen === 1'b0 && wen === 1'b0) begin
        if (mon_rd != 0) mon_error("a write after the reads began");
        else if (mon_wr >= 4) mon_error("a fifth write");
        else if (a !== waddr(mon_wr) || d !== wdata(mon_wr))
          mon_error($sformatf("write %0d is %b to A=%0d, not %b to A=%0d", mon_wr, d, a,
                              wdata(mon_wr), waddr(mon_wr)));
        mon_wr++;
      end else if (cen === 1'b0 && wen === 1'b1) begin
        if (mon_wr != 4) mon_error("a read before the four writes");
        else if (mon_rd >= 32) mon_error("a read after code 7's");
        else if (a !== waddr(mon_rd % 4) || trim !== 3'(mon_rd / 4))
          mon_error($sformatf("read %0d is A=%0d at TRIM %0d, not A=%0d at TRIM %0d", mon_rd, a,
                              trim, waddr(mon_rd % 4), mon_rd / 4));
        mon_rd++;
      end else if (cen !== 1'b1) mon_error("CEN unknown while busy");
    end

  int flips0, wbits0, cyc_done;

  // wait (at most MAX_CYC cycles) for done with busy low; the outputs are sampled a quarter
  // period after CLK's fall, clear of both edges
  task automatic wait_done();
    int i;
    i = 0;
    #(TP / 4);
    while (i < MAX_CYC && !(done === 1'b1 && busy === 1'b0)) begin
      @(negedge clk);
      #(TP / 4);
      i++;
    end
  endtask

  // a start pulse across the next rise, from the fall it is called at
  task automatic start_one();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // a start pulse, across one rise
  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic mon_clear();
    mon_wr = 0; mon_rd = 0; mon_cyc = 0; mon_err = 0; mon_msg = ""; mon_sig = 64'd1;
  endtask

  // a start, with the monitor cleared: busy rises, done, fail and sat clear
  task automatic start_search();
    mon_clear();
    flips0 = m.n_flip_bits;
    wbits0 = m.n_wr_bits;
    mon_on = 1'b1;
    pulse_start();
    #(TP / 4);
    check(busy === 1'b1 && done === 1'b0 && fail === 1'b0 && sat === 1'b0,
          "after a start busy is not 1, or done, fail or sat is not cleared");
  endtask

  // wait for the search's end; cyc_done counts its busy cycles
  task automatic finish_search();
    wait_done();
    mon_on = 1'b0;
    cyc_done = mon_cyc;
  endtask

  task automatic run_search();
    start_search();
    finish_search();
  endtask

  // the result of a whole search, at the model's first passing code k (8: none)
  task automatic check_result(input int k);
    check(done === 1'b1 && busy === 1'b0, $sformatf("no done within %0d cycles", MAX_CYC));
    check(mon_err == 0, mon_msg);
    check(mon_wr == 4, $sformatf("%0d writes, not 4", mon_wr));
    check(m.n_flip_bits - flips0 == 16 && m.n_wr_bits - wbits0 == 16,
          $sformatf("the search's writes flipped %0d of %0d cells, not 16 of 16",
                    m.n_flip_bits - flips0, m.n_wr_bits - wbits0));
    if (k <= 7) begin
      check(fail === 1'b0, "fail raised with a passing code");
      check(first === 3'(k), $sformatf("first is %0d, not %0d", first, k));
      check(trim === latched(k), $sformatf("TRIM is %0d, not %0d", trim, latched(k)));
      check(sat === (k >= 5), $sformatf("sat is %b at first %0d", sat, k));
      check(mon_rd == 4 * (k + 1), $sformatf("%0d reads, not %0d", mon_rd, 4 * (k + 1)));
    end else begin
      check(fail === 1'b1, "no fail with no passing code");
      check(trim === 3'd7, $sformatf("TRIM is %0d on fail, not 7", trim));
      check(sat === 1'b0, "sat raised on fail");
      check(mon_rd == 32, $sformatf("%0d reads, not 32", mon_rd));
    end
    // TRIM holds the latched code while idle
    repeat (4) @(negedge clk);
    #(TP / 4);
    check(trim === ((k <= 7) ? latched(k) : 3'd7) && busy === 1'b0 && done === 1'b1,
          "TRIM, busy or done moved while idle after the search");
  endtask

  // the user's read of 0101 at A=1 (initially 1010) before a search: Q then holds a known
  // value, and the search's first read (1010) expects every bit to change
  task automatic prime_q(input int k);
    user_write(6'd1, 4'b0101);
    user_read(6'd1, 4'b0101, RESET_CODE >= k);
  endtask

  // ---------------------------------------------------------------- the cases
  longint unsigned sig_ref[8];
  int cyc_ref[8];

  // every first code 0..7 and no passing code, each with its own way to fail
  task automatic case_first(input int k, input int mode, input int w, input int b);
    string name;
    if (k <= 7) name = $sformatf("first%0d", k);
    else name = "nopass";
    begin_case(name, k, mode, w, b);
    prime_q(k);
    run_search();
    check_result(k);
    if (k <= 7) begin
      sig_ref[k] = mon_sig;
      cyc_ref[k] = cyc_done;
    end
    end_case();
  endtask

  // starts during a search (in the writes, in code 1's reads, in a gap) are ignored
  task automatic case_start_during();
    begin_case("start_during_search", 3, F_STUCK, 0, 0);
    prime_q(3);
    mon_clear();  // before either branch reads the counts
    fork
      run_search();
      begin
        // each start is sampled on the rise after the port's access that it waits for: in the
        // writes, in code 1's reads, in the gap after code 1's reads
        for (int i = 0; i < MAX_CYC && mon_wr < 2; i++) @(negedge clk);
        start_one();
        for (int i = 0; i < MAX_CYC && mon_rd < 6; i++) @(negedge clk);
        start_one();
        for (int i = 0; i < MAX_CYC && mon_rd < 8; i++) @(negedge clk);
        start_one();
      end
    join
    check_result(3);
    check(mon_sig == sig_ref[3] && cyc_done == cyc_ref[3],
          "the port's sequence differs from the search without the starts");
    end_case();
  endtask

  // a reset during code 2's read of word 0: the search aborts, busy drops, TRIM returns to
  // RESET_CODE and the user's port passes through; then a whole search from a new start
  task automatic case_reset_mid();
    int n_trim0, i;
    begin_case("reset_mid_search", 4, F_WORD, 3, 0);
    prime_q(4);
    start_search();
    i = 0;
    do begin
      @(posedge clk);
      i++;
    end while (i < MAX_CYC &&
               !(busy === 1'b1 && cen === 1'b0 && wen === 1'b1 && trim === 3'd2 && a === waddr(0)));
    check(i < MAX_CYC, "code 2's read of word 0 never came");
    mon_on = 1'b0;
    u_cen = 1'b1;
    u_wen = 1'b0;
    u_a   = 6'h2a;
    u_d   = 4'h9;
    #2.0;  // within the read's access
    n_trim0 = m.n_trim;
    rst_n = 1'b0;
    #(T_CO + 0.1);  // the model sees the reset's TRIM a clock-to-output later
    trim_allow = m.n_trim - n_trim0;  // documented: a reset may cut the access under way
    check(trim_allow <= 1, "the reset changed TRIM more than once");
    if (trim_allow != 0) m.first_viol = "";  // the allowed breach is not the one to report
    check(busy === 1'b0, "busy did not drop at the reset");
    check(trim === RESET_CODE, $sformatf("TRIM is %0d at the reset, not RESET_CODE", trim));
    check(cen === u_cen && wen === u_wen && a === u_a && d === u_d,
          "the user's port does not pass through at the reset");
    check(done === 1'b0 && fail === 1'b0 && sat === 1'b0, "done, fail or sat not cleared by the reset");
    u_wen = 1'b1;
    repeat (2) @(negedge clk);
    #(TP / 4) rst_n = 1'b1;
    @(negedge clk);
    #(TP / 4);
    check(busy === 1'b0 && trim === RESET_CODE, "not idle at RESET_CODE after the reset");
    // the user's port, at RESET_CODE: the four words back to their inverse (every cell flips),
    // then a read of 0101 so that the new search's first read changes every bit
    for (int w = 0; w < 4; w++) user_write(waddr(w), ~wdata(w));
    user_read(waddr(0), ~wdata(0), 1'b1);
    check(m.last_trim === RESET_CODE, "the user's read after the reset was not at RESET_CODE");
    run_search();
    check_result(4);
    end_case();
  endtask

  // the user's port when idle: before a search at RESET_CODE, after it at the latched code; while
  // busy it does not reach the model
  task automatic case_passthrough();
    begin_case("user_port_idle", 2, F_ALL, 0, 0);
    user_write(6'd0, 4'b1010);
    user_read(6'd0, 4'b1010, 1'b1);
    check(m.last_trim === RESET_CODE, "the user's read before the search was not at RESET_CODE");
    user_write(6'd1, 4'b0101);
    user_read(6'd1, 4'b0101, 1'b1);
    // a user write of 1010 to A=40 (which holds 0101, and is none of the search's words) held on
    // the port while busy; the port is left idle again 10 ps after busy's fall
    start_search();
    @(negedge clk);
    u_cen = 1'b0;
    u_wen = 1'b0;
    u_a   = 6'd40;
    u_d   = 4'b1010;
    for (int i = 0; i < MAX_CYC && busy === 1'b1; i++) begin
      @(negedge clk);
      #0.01;
    end
    u_cen = 1'b1;
    u_wen = 1'b1;
    finish_search();
    check(m.mem[40] === 4'b0101, "the user's port reached the model during the search");
    check_result(2);
    user_write(6'd2, 4'b1010);
    user_read(6'd2, 4'b1010, 1'b1);
    check(m.last_trim === latched(2), $sformatf("the user's read after the search was at TRIM %0d, not %0d",
                                               m.last_trim, latched(2)));
    end_case();
  endtask

  // a second and a third start: each runs a whole search and clears done, fail and sat
  task automatic case_restart();
    begin_case("second_start", 8, F_ALL, 0, 0);
    prime_q(8);
    run_search();
    check_result(8);
    // the four words back to their inverse, so that the next search's writes flip every cell
    for (int w = 0; w < 4; w++) user_write(waddr(w), ~wdata(w));
    m.set_fail(6, F_ALL, '0, 0);
    run_search();  // checks that fail is cleared at the start
    check_result(6);
    for (int w = 0; w < 4; w++) user_write(waddr(w), ~wdata(w));
    m.set_fail(1, F_BIT, waddr(2), 1);
    run_search();  // checks that sat is cleared at the start
    check_result(1);
    end_case();
  endtask

  initial begin
    if (dut.ROW0 !== ROW0 || dut.RESET_CODE !== RESET_CODE) begin
      $display("fsm: rt_trim's ROW0 or RESET_CODE is not the bench's (12, 3)");
      $fatal(1);
    end
    case_first(0, F_ALL, 0, 0);
    case_first(1, F_BIT, 1, 2);     // one bit of one word, at code 0 alone
    case_first(2, F_ALL, 0, 0);
    case_first(3, F_STUCK, 0, 0);   // Q not driven: it holds the read before
    case_first(4, F_WORD, 3, 0);    // the word in the row farthest from the sense amplifiers
    case_first(5, F_BIT0, 0, 0);    // bit 0 of every word reads 0
    case_first(6, F_LAST, 2, 3);    // code 5: bit 3 of word 2 alone; below it every bit
    case_first(7, F_BIT, 0, 0);     // one bit of one word at codes 0..6
    case_first(8, F_BIT, 3, 1);     // no passing code: one bit of one word at every code
    case_start_during();
    case_reset_mid();
    case_passthrough();
    case_restart();
    $display("fsm summary: %0d cases, %0d failures, %0d checks", n_cases, n_failures, n_checks);
    $finish;
  end

  // a bench that does not end is no pass: stop without the summary line
  initial begin
    #1ms;
    $display("fsm: time-out at %t", $realtime);
    $fatal(1);
  end

endmodule
