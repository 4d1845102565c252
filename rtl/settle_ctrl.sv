// Settle controller

module settle_ctrl (
    input  logic clk,
    input  logic pd,
    input  logic range,
    output logic prst,
    output logic prstb,
    output logic fol,
    output logic folb,
    output logic hrst,
    output logic hrstb,
    output logic rcen,
    output logic rcenb,
    output logic bias_range,
    output logic ready
);

    localparam int FollowEnd = 4;
    localparam int RecentreEnd = 12;
    localparam int HoldEnd = 256;

    logic gated_clk;
    logic release_meta;
    logic running;
    logic [7:0] count;
    logic follow;
    logic recentre;
    logic hold;
    logic ready_q;
    logic clock_enable;

    // Stop the clock once ready
    assign clock_enable = !ready_q;

    sg13g2_lgcp_1 clock_gate (
        .CLK (clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

    // Synchronise the release of pd
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b0;
            running <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            running <= release_meta;
        end
    end

    // Count cycles after the release
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) count <= '0;
        else if (running) count <= count + 8'd1;
    end

    // Step through the phases
    // Every register holds its reset value until running rises, so only the
    // synchroniser sees the asynchronous release of pd.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            follow <= 1'b1;
            recentre <= 1'b0;
            hold <= 1'b1;
            ready_q <= 1'b0;
        end else if (running) begin
            if (count == FollowEnd - 1) begin
                follow <= 1'b0;
                recentre <= 1'b1;
            end
            if (count == RecentreEnd - 1) recentre <= 1'b0;
            if (count == HoldEnd - 1) begin
                hold <= 1'b0;
                ready_q <= 1'b1;
            end
        end
    end

    // Drive the control lines
    // The preamplifier's reset opens with pd itself. Held through the synchroniser, it
    // would tie the biased OTA's output to vmid, whose 1.5 MOhm source the OTA's offset
    // current then moves before the follower stores it.
    assign prst = pd;
    assign prstb = !pd;
    assign fol = follow;
    assign folb = !follow;
    assign hrst = follow;
    assign hrstb = !follow;
    assign rcen = recentre;
    assign rcenb = !recentre;
    assign bias_range = range | hold;
    assign ready = ready_q;

endmodule
