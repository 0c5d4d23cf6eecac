// Kazan-Anode event sequencer.
//
// Event-driven: each input edge is its own clock, RST is an asynchronous clear.
//   - RST (high) clears every state bit; the peak detector tracks (trk = 1) and the TAC is
//     held at its reset level (clr = 1).
//   - A rising disc arms the channel, but only while pf is low: pf low means the peak detector's
//     hold node has caught up with the shaper output, so a held old peak (vh above vsh after a
//     short RST) cannot swallow the next event. Arming releases trk, so the peak detector holds
//     from the level it was tracking.
//   - The first rising pf while armed sets found: hld rises (the hold device is turned off, so a
//     later, larger pulse cannot overwrite the held amplitude), the TAC starts (tac_run) and FLAG
//     rises. pf and disc edges while unarmed are ignored.
//   - A rising STOP stops the TAC and sets VALID if a peak was found; STOP before a peak leaves
//     the TAC at rest.
// Path pf -> tac_run: the found register and one gate.
module sequencer (
    input  logic disc,     // discriminator output
    input  logic pf,       // peak found, from the peak detector
    input  logic stop,     // common stop of the chip
    input  logic rst,      // clear, active high, asynchronous
    output logic trk,      // peak detector tracks (0.5 uA sink on the hold node)
    output logic hld,      // peak detector holds (hold device off)
    output logic tac_run,  // TAC ramps
    output logic clr,      // TAC reset to its own level
    output logic flag,     // peak found while armed
    output logic valid     // TAC stopped after a found peak
);
    logic armed, found, stopped, valid_q;

    always_ff @(posedge disc or posedge rst)
        if (rst)      armed <= 1'b0;
        else if (!pf) armed <= 1'b1;

    always_ff @(posedge pf or posedge rst)
        if (rst)        found <= 1'b0;
        else if (armed) found <= 1'b1;

    always_ff @(posedge stop or posedge rst)
        if (rst) begin
            stopped <= 1'b0;
            valid_q <= 1'b0;
        end else begin
            stopped <= 1'b1;
            valid_q <= found;
        end

    assign trk     = ~armed;
    assign hld     = found;
    assign tac_run = found & ~stopped;
    assign clr     = rst;
    assign flag    = found;
    assign valid   = valid_q;
endmodule
