// Gain register

module bb_ctrl (
    input  logic [2:0] gain,
    input  logic       load,
    input  logic       reset_n,
    output logic [4:0] sel,
    output logic [2:0] cc,
    output logic [1:0] lead
);

    logic [4:0] next_sel;
    logic [2:0] next_cc;
    logic [1:0] next_lead;

    // Decode tap, compensation and lead
    always_comb begin
        case (gain)
            3'd0:    begin next_sel = 5'b00001; next_cc = 3'b111; next_lead = 2'b11; end
            3'd1:    begin next_sel = 5'b00010; next_cc = 3'b110; next_lead = 2'b11; end
            3'd2:    begin next_sel = 5'b00100; next_cc = 3'b100; next_lead = 2'b11; end
            3'd3:    begin next_sel = 5'b01000; next_cc = 3'b010; next_lead = 2'b11; end
            default: begin next_sel = 5'b10000; next_cc = 3'b010; next_lead = 2'b11; end
        endcase
    end

    // Load on the strobe's rising edge, reset to 0 dB
    always_ff @(posedge load or negedge reset_n) begin
        if (!reset_n) begin
            sel  <= 5'b00001;
            cc   <= 3'b111;
            lead <= 2'b11;
        end else begin
            sel  <= next_sel;
            cc   <= next_cc;
            lead <= next_lead;
        end
    end

endmodule
