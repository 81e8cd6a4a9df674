// Dither controller

module ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       step32,
    input  logic       dither_en,
    output logic [2:0] src,
    output logic [2:0] snk,
    output logic       tick
);

    localparam logic [4:0] PEAK = 5'd7;
    localparam logic [4:0] HALF = 2 * PEAK;
    localparam logic [4:0] LAST = 2 * HALF - 1;

    logic [4:0] divider;
    logic [4:0] state;
    logic [4:0] phase;
    logic [4:0] code;
    logic       step_done;

    // Fold the state into one triangle
    assign phase = (state < HALF) ? state : state - HALF;
    assign code  = (phase <= PEAK) ? phase : HALF - phase;

    // Divide by 4 or 32
    // Compare with >= so that a step length cut mid-step still ends the step.
    assign step_done = divider >= (step32 ? 5'd31 : 5'd3);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            divider <= '0;
            state   <= '0;
            src     <= '0;
            snk     <= '0;
            tick    <= 1'b0;
        end else begin
            tick <= !tick;

            if (!dither_en) begin
                divider <= '0;
                state   <= '0;
                src     <= '0;
                snk     <= '0;
            end else begin
                // Advance the state at each step boundary
                if (step_done) begin
                    divider <= '0;
                    state   <= (state == LAST) ? '0 : state + 5'd1;
                end else begin
                    divider <= divider + 5'd1;
                end

                // Drive one array at a time
                src <= (state < HALF) ? code[2:0] : 3'd0;
                snk <= (state < HALF) ? 3'd0 : code[2:0];
            end
        end
    end

endmodule
