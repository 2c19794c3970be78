// Sequencer cases of hakea_ctrl, with PORB from a model of the supply's RET latch and vddp detector.
`timescale 1ns / 1ps

module hakea_ctrl_tb;

  logic       clk = 0, cen = 0, wen = 0, sleep = 0;
  logic [4:0] addr = 0, addr_q;
  logic [7:0] din = 0, din_q;
  logic       rd, wr, gen_en, clamp, gate, ready_core;
  int         failures = 0;

  // SUPPLY MODEL
  // RET sets once GATE and SLEEP have overlapped for set_ns, and holds until SLEEP is low and PORB has
  // fallen. PORB falls porb_fall_ns after RET sets, as vddp passes the detector's falling trip, and is
  // back porb_rise_ns after RET clears. From collapse_ns after RET until just before PORB falls, vddp is
  // below the logic's working supply, so the logic's outputs are made unknown there.
  logic ret = 'x, porb = 0, vdd_good = 0;
  int   set_ns = 5, porb_fall_ns = 81, porb_rise_ns = 30, collapse_ns = 20;
  int   overlap = 0, ret_high = 0, ret_low = 0;
  bit   collapsed = 0;
  wire  ready = ready_core & porb & !ret;  // as the supply block forms READY

  hakea_ctrl dut (.*);

  always #10 clk = !clk;

  // Ticks sit half-way between nanoseconds, clear of the clock edges.
  initial begin
    #0.5;
    forever begin
      overlap = (gate === 1'b1 && sleep === 1'b1) ? overlap + 1 : 0;
      if (overlap >= set_ns) ret = 1;
      else if (!sleep && !porb) ret = 0;

      if (ret === 1'b1) begin
        ret_high++;
        ret_low = 0;
        if (ret_high >= porb_fall_ns) porb = 0;
      end else begin
        ret_low++;
        ret_high = 0;
        if (ret_low >= porb_rise_ns && vdd_good) porb = 1;
      end

      if (porb && ret_high == collapse_ns && porb_fall_ns > collapse_ns + 1) begin
        force dut.gate = 1'bx;
        force dut.clamp = 1'bx;
        force dut.gen_en = 1'bx;
        force dut.ready_core = 1'bx;
        force dut.rd = 1'bx;
        force dut.wr = 1'bx;
        collapsed = 1;
      end
      if (collapsed && ret_high == porb_fall_ns - 1) begin
        release dut.gate;
        release dut.clamp;
        release dut.gen_en;
        release dut.ready_core;
        release dut.rd;
        release dut.wr;
        collapsed = 0;
      end
      #1;
    end
  end

  // MONITORS
  int  since_enable = 0;  // edges with the generator enabled
  int  since_porb = 0;    // edges since PORB released the logic
  int  ready_rises = 0;
  bit  ret_seen = 0, porb_fell = 0;

  always @(posedge clk) begin
    since_enable <= gen_en === 1'b1 ? since_enable + 1 : 0;
    since_porb   <= porb ? since_porb + 1 : 0;
  end

  always @(posedge ready) ready_rises++;
  always @(posedge ret) ret_seen = 1;
  always @(negedge porb) porb_fell = 1;

  always @(posedge clk) begin
    #1;
    if ($isunknown(ready)) begin
      $display("FAIL READY unknown at %0t", $time);
      failures++;
    end
  end

  // Once PORB is back the logic must have been reset, whatever it did while vddp collapsed.
  always @(posedge porb) begin
    #0.1;
    if (ready_core !== 1'b0 || gate !== 1'b0 || clamp !== 1'b1 || gen_en !== 1'b1 || rd !== 1'b0 || wr !== 1'b0) begin
      $display("FAIL not in reset as PORB rose at %0t: ready_core %b gate %b clamp %b gen_en %b rd %b wr %b",
               $time, ready_core, gate, clamp, gen_en, rd, wr);
      failures++;
    end
  end

  // TRIM WINDOW
  // TRIM may change while SLEEP is high once READY has been low at two rising edges in a row, until SLEEP
  // falls. In that window the logic, where it is powered, must hold the generator off with no access.
  int low_edges = 0;
  wire trim_free = sleep && low_edges >= 2;

  always @(posedge clk) begin
    if (!sleep || ready) low_edges = 0;
    else low_edges++;
  end

  always @(posedge clk) begin
    #1;
    if (trim_free && porb && ret === 1'b0 && (gen_en !== 1'b0 || rd !== 1'b0 || wr !== 1'b0)) begin
      $display("FAIL TRIM window at %0t: gen_en %b rd %b wr %b", $time, gen_en, rd, wr);
      failures++;
    end
  end

  // CHECKS
  task automatic start_case();
    ret_seen = 0;
    porb_fell = 0;
    ready_rises = 0;
  endtask

  // READY must come back once, after the rearm count where RET never set, or after PORB has fallen and
  // the logic has gone through its reset and wake count where it did.
  task automatic check_wake(input string name, input bit expect_ret);
    int waited = 0;
    #1;
    while (!ready && waited < 60) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (!ready) begin
      $display("FAIL %s: READY never rose", name);
      failures++;
    end else if (ret_seen != expect_ret) begin
      $display("FAIL %s: RET %s", name, ret_seen ? "set" : "never set");
      failures++;
    end else if (ready_rises != 1) begin
      $display("FAIL %s: READY rose %0d times", name, ready_rises);
      failures++;
    end else if (gate || clamp || !gen_en) begin
      $display("FAIL %s: READY with gate %b clamp %b gen_en %b", name, gate, clamp, gen_en);
      failures++;
    end else if (ret_seen && !porb_fell) begin
      $display("FAIL %s: RET set but PORB never fell", name);
      failures++;
    end else if (!ret_seen && porb_fell) begin
      $display("FAIL %s: PORB fell without RET", name);
      failures++;
    end else if (porb_fell && since_porb < 5) begin
      $display("FAIL %s: READY %0d edges after PORB, 5 needed", name, since_porb);
      failures++;
    end else if (!porb_fell && since_enable < 5) begin
      $display("FAIL %s: READY %0d cycles after the generator enable, 5 needed", name, since_enable);
      failures++;
    end else if (porb_fell) begin
      $display("ok   %s: READY after %0d cycles, %0d edges after PORB", name, waited, since_porb);
    end else begin
      $display("ok   %s: READY after %0d cycles, %0d after enable", name, waited, since_enable);
    end
  endtask

  // SLEEP rises at a falling edge, so the edges after it count from 1: READY falls at edge 3, the
  // generator is disabled at edge 4 and GATE rises at edge 5.
  task automatic withdraw(input string name, input int edges, input real delay, input bit expect_ret);
    start_case();
    repeat (3) @(posedge clk);
    @(negedge clk) sleep = 1;
    repeat (edges) @(posedge clk);
    #(delay) sleep = 0;
    repeat (2) @(posedge clk);
    check_wake(name, expect_ret);
  endtask

  initial begin
    // FIRST POWER-UP
    // RET starts unknown and PORB low. Requests before READY must be ignored.
    cen = 1;
    #5 vdd_good = 1;
    repeat (3) begin
      @(posedge clk) #1;
      if (rd || wr) begin
        $display("FAIL request accepted before READY");
        failures++;
      end
    end
    cen = 0;
    check_wake("wake from reset", 0);

    // ACCESS REQUESTS
    @(negedge clk) {cen, wen, addr, din} = {1'b1, 1'b1, 5'd21, 8'h3c};
    @(posedge clk) #1;
    if (!wr || rd || addr_q != 5'd21 || din_q != 8'h3c) begin
      $display("FAIL write request: wr %b rd %b addr %0d din %h", wr, rd, addr_q, din_q);
      failures++;
    end
    @(negedge clk) {cen, wen, addr} = {1'b1, 1'b0, 5'd6};
    @(posedge clk) #1;
    if (wr || !rd || addr_q != 5'd6) begin
      $display("FAIL read request: wr %b rd %b addr %0d", wr, rd, addr_q);
      failures++;
    end
    @(negedge clk) cen = 0;
    @(posedge clk) #1;
    if (wr || rd) begin
      $display("FAIL idle cycle: wr %b rd %b", wr, rd);
      failures++;
    end

    // LAST READ BEFORE A POWER-DOWN
    // A read requested at the edge where READY falls is accepted and runs in the next cycle on the
    // generator, which is disabled only at the edge that ends that cycle. The edge after it raises GATE
    // and opens the TRIM window, and a request at either edge is ignored.
    start_case();
    repeat (3) @(posedge clk);
    @(negedge clk) begin
      sleep = 1;
      {cen, wen, addr} = {1'b1, 1'b0, 5'd9};
    end
    repeat (2) @(posedge clk);
    @(negedge clk) addr = 5'd12;
    @(posedge clk) #1;
    if (ready || !rd || addr_q != 5'd12 || !gen_en) begin
      $display("FAIL read at the edge where READY falls: ready %b rd %b addr %0d gen_en %b", ready, rd, addr_q, gen_en);
      failures++;
    end
    @(negedge clk) addr = 5'd3;
    #9;
    if (!gen_en || !rd) begin
      $display("FAIL generator or read off before the read's cycle ended: gen_en %b rd %b", gen_en, rd);
      failures++;
    end
    @(posedge clk) #1;
    if (gen_en || rd || addr_q != 5'd12 || trim_free || gate) begin
      $display("FAIL edge after the last read: gen_en %b rd %b addr %0d trim_free %b gate %b", gen_en, rd, addr_q, trim_free, gate);
      failures++;
    end
    @(posedge clk) #1;
    if (gen_en || rd || addr_q != 5'd12 || !trim_free || !gate) begin
      $display("FAIL TRIM window edge: gen_en %b rd %b addr %0d trim_free %b gate %b", gen_en, rd, addr_q, trim_free, gate);
      failures++;
    end else begin
      $display("ok   last read accepted as READY fell, generator off one edge later, GATE and the TRIM window at the next");
    end
    cen = 0;
    repeat (20) @(posedge clk);
    @(negedge clk) sleep = 0;
    check_wake("wake after the last read", 1);

    // SLEEP WITHDRAWN k CYCLES AFTER IT ROSE
    // Up to 4 cycles SLEEP falls before GATE rises, so RET never sets. From 5 on RET sets and holds
    // until PORB has fallen, however early SLEEP falls after it.
    for (int fall = 41; fall <= 121; fall += 40) begin
      porb_fall_ns = fall;
      for (int k = 1; k <= 10; k++)
        withdraw($sformatf("PORB %0d ns, withdrawn after %0d cycles", fall, k), k, 10, k >= 5);
    end

    // SLEEP WITHDRAWN AS GATE RISES
    // Less than set_ns of overlap leaves RET clear and the sequencer takes the rearm path.
    porb_fall_ns = 121;
    withdraw("withdrawn 0.3 ns after the GATE edge", 5, 0.3, 0);
    withdraw("withdrawn 2 ns after the GATE edge", 5, 2, 0);
    withdraw("withdrawn 4 ns after the GATE edge", 5, 4, 0);
    withdraw("withdrawn 7 ns after the GATE edge", 5, 7, 1);

    // RETENTION
    // SLEEP falls long after PORB, as in a normal wake from retention.
    porb_fall_ns = 81;
    withdraw("wake from retention", 20, 10, 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
