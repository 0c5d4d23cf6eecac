// Reset test of the event sequencer (Icarus): from every power-up state, after RST every output
// is known.
//
// The runner (measure/logic.py) writes reset_states.svh beside the compiled bench: N_REGS, the
// number of the RTL's registers that Yosys lists, and the task power_up(code), which forces each
// of them to 0, 1 or x by the base-3 digits of code and releases it (a released variable keeps
// the forced value). For the mapped netlist of kit cells it writes N_REGS = 0: the flip-flops
// start at x, the Verilog models' own power-up state.
//
// Each power-up state is tried with each level of disc, pf and stop (the analog blocks and the
// chip's STOP are at any level when RST comes). Outputs are read three times: 5 ns into RST;
// in RST after each of disc, pf and stop has changed and changed back (a rise and a fall); and 20 ns after RST falls with
// the inputs still. An output that is x or z at any read counts once per read.
`timescale 1ns / 1ps

module sequencer_reset_tb;
    logic disc, pf, stop, rst;
    wire  trk, hld, tac_run, clr, flag, valid;

    sequencer dut (.disc(disc), .pf(pf), .stop(stop), .rst(rst), .trk(trk), .hld(hld),
                   .tac_run(tac_run), .clr(clr), .flag(flag), .valid(valid));

`include "reset_states.svh"

    int unknowns = 0;
    int reads = 0;
    int states;

    function automatic int pow3(int n);
        int r = 1;
        for (int i = 0; i < n; i++) r *= 3;
        return r;
    endfunction

    task automatic read_outputs(input int state, input int levels, input string when);
        logic [5:0] o;
        string names[6] = '{"trk", "hld", "tac_run", "clr", "flag", "valid"};
        o = {trk, hld, tac_run, clr, flag, valid};
        reads++;
        for (int i = 0; i < 6; i++)
            if (o[5 - i] !== 1'b0 && o[5 - i] !== 1'b1) begin
                unknowns++;
                $display("unknown: %s = %b %s (power-up state %0d, disc pf stop = %b%b%b)",
                         names[i], o[5 - i], when, state, levels[2], levels[1], levels[0]);
            end
    endtask

    initial begin
        states = pow3(N_REGS);
        {disc, pf, stop, rst} = 4'b0000;
        #10;
        for (int state = 0; state < states; state++)
            for (int levels = 0; levels < 8; levels++) begin
                rst = 1'b0;
                {disc, pf, stop} = levels[2:0];
                #5;
                power_up(state);
                #5;
                rst = 1'b1;
                #5;
                read_outputs(state, levels, "5 ns into RST");
                disc = ~disc; #5 disc = ~disc; #5;
                pf = ~pf;     #5 pf = ~pf;     #5;
                stop = ~stop; #5 stop = ~stop; #5;
                read_outputs(state, levels, "in RST after edges on disc, pf, stop");
                #300;
                rst = 1'b0;
                #20;
                read_outputs(state, levels, "20 ns after RST");
            end
        $display("reset test done: registers %0d, power-up states %0d, reads %0d, unknown outputs %0d",
                 N_REGS, states, reads, unknowns);
        $finish;
    end
endmodule
