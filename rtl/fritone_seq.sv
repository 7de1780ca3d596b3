// ----------------------------------------------------------------------
// fritone_seq.sv  power-up sequencer and wake gate
// ----------------------------------------------------------------------
module fritone_seq (
    input  logic clk32k,
    input  logic en,
    input  logic valid,
    input  logic cmp,
    output logic ready,
    output logic wake
);

    logic clock;
    logic run;
    logic sync;

    // The pin's 5 ns edges are far slower than the 1.5 ns transition the
    // flops are characterised for, so a kit buffer sharpens them first.
    sky130_fd_sc_hd__clkbuf_2 clock_buffer (.A(clk32k), .X(clock));

    // EN and the bias-valid level are asynchronous. Either one low clears
    // both stages at once, because with EN held high through a supply ramp
    // the flops would otherwise come up in any state. The rising edge of
    // both is taken through two flops so that ready never goes metastable.
    assign run = en & valid;

    always_ff @(posedge clock or negedge run) begin
        if (!run) begin
            sync  <= 1'b0;
            ready <= 1'b0;
        end else begin
            sync  <= 1'b1;
            ready <= sync;
        end
    end

    // Wake gate
    assign wake = cmp & ready;

endmodule
