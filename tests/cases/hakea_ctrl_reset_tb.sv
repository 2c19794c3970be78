// Unknown outputs of hakea_ctrl while PORB is low and just after it releases, with every input unknown.
`timescale 1ns / 1ps

module hakea_ctrl_reset_tb;

  logic       clk = 0, porb = 0, cen = 'x, wen = 'x, sleep = 'x;
  logic [4:0] addr = 'x, addr_q;
  logic [7:0] din = 'x, din_q;
  logic       rd, wr, gen_en, clamp, gate, ready_core;
  int         unknown_outputs = 0;

  hakea_ctrl dut (.*);

  always #10 clk = !clk;

  function automatic int unknown_bits();
    logic [19:0] outputs;
    outputs = {addr_q, rd, wr, din_q, gen_en, clamp, gate, ready_core};
    unknown_bits = 0;
    for (int index = 0; index < 20; index++) if ($isunknown(outputs[index])) unknown_bits++;
  endfunction

  initial begin
    #5;
    repeat (4) begin
      @(posedge clk) #1;
      unknown_outputs += unknown_bits();
    end

    // SLEEP is always driven from the always-on domain, so it is known once PORB releases.
    sleep = 0;
    @(negedge clk) porb = 1;
    repeat (3) begin
      @(posedge clk) #1;
      unknown_outputs += unknown_bits();
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
