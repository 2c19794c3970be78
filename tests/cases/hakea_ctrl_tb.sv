// Sequencer cases of hakea_ctrl: wake from reset and SLEEP withdrawn at every cycle of a power-down.
`timescale 1ns / 1ps

module hakea_ctrl_tb;

  logic       clk = 0, porb = 0, cen = 0, wen = 0, sleep = 0;
  logic [4:0] addr = 0, addr_q;
  logic [7:0] din = 0, din_q;
  logic       rd, wr, gen_en, clamp, gate, ready_core;
  int         failures = 0;

  hakea_ctrl dut (.*);

  always #10 clk = !clk;

  // Cycles from the last rise of the generator enable to READY.
  int since_enable = 0;
  always @(posedge clk) since_enable <= gen_en ? since_enable + 1 : 0;

  task automatic check_wake(input string name, input int least);
    int waited = 0;
    #1;
    while (!ready_core && waited < 40) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (!ready_core) begin
      $display("FAIL %s: READY never rose", name);
      failures++;
    end else if (gate || clamp || !gen_en) begin
      $display("FAIL %s: READY with gate %b clamp %b gen_en %b", name, gate, clamp, gen_en);
      failures++;
    end else if (since_enable < least) begin
      $display("FAIL %s: READY %0d cycles after the generator enable, %0d needed", name, since_enable, least);
      failures++;
    end else begin
      $display("ok   %s: READY after %0d cycles, %0d after enable", name, waited, since_enable);
    end
  endtask

  initial begin
    // WAKE FROM RESET
    // Requests before READY must be ignored.
    cen = 1;
    #35 porb = 1;
    repeat (3) begin
      @(posedge clk) #1;
      if (rd || wr) begin
        $display("FAIL request accepted before READY");
        failures++;
      end
    end
    cen = 0;
    check_wake("wake from reset", 3);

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

    // SLEEP WITHDRAWN k CYCLES AFTER IT ROSE
    // From 4 cycles on GATE has risen, so these are withdrawals at and after GATE with VDDP still up.
    for (int k = 1; k <= 8; k++) begin
      repeat (3) @(posedge clk);
      @(negedge clk) sleep = 1;
      repeat (k) @(posedge clk);
      @(negedge clk) sleep = 0;
      repeat (2) @(posedge clk);
      check_wake($sformatf("withdrawn after %0d cycles", k), 5);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
