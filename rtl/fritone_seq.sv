// ----------------------------------------------------------------------
// fritone_seq.sv  power-up sequencer and wake gate
// ----------------------------------------------------------------------
module fritone_seq (
    input  logic clk32k,
    input  logic en,
    input  logic cmp,
    output logic ready,
    output logic wake
);

    logic sync;

    // EN is asynchronous: it clears both stages at once, and its rising
    // edge is taken through two flops so that ready never goes metastable.
    always_ff @(posedge clk32k or negedge en) begin
        if (!en) begin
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
