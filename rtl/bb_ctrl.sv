// Gain decoder

module bb_ctrl (
    input  logic [2:0] gain,
    output logic [4:0] sel,
    output logic [2:0] cc,
    output logic [1:0] lead
);

    // Decode tap, compensation and lead
    always_comb begin
        case (gain)
            3'd0:    begin sel = 5'b00001; cc = 3'b111; lead = 2'b11; end
            3'd1:    begin sel = 5'b00010; cc = 3'b110; lead = 2'b11; end
            3'd2:    begin sel = 5'b00100; cc = 3'b100; lead = 2'b11; end
            3'd3:    begin sel = 5'b01000; cc = 3'b010; lead = 2'b11; end
            default: begin sel = 5'b10000; cc = 3'b011; lead = 2'b11; end
        endcase
    end

endmodule
