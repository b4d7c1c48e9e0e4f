// notch_ctrl and the bench's host counter behind one input and one output vector for d_cosim.

`timescale 1ns/1ps
`default_nettype none

// d_cosim maps vectors most significant bit first. Icarus's bridge holds a port in one 32-bit
// word, so no port may be wider than 31 bits (a 39-bit port hung the simulation).
module notch_shim (
    input  wire  [5:0]  din,    // clk rst_n conv trip pulse bgood
    output wire  [30:0] dout    // cal trim[4:0] run start ready error trim_code[4:0] hc[11:0] nc[3:0]
);

    wire clk   = din[5];
    wire rst_n = din[4];
    wire conv  = din[3];
    wire trip  = din[2];
    wire pulse = din[1];
    wire bgood = din[0];

    wire       cal, run, start, ready, error;
    wire [4:0] trim, trim_code;

    notch_ctrl u_ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .conv      (conv),
        .trip      (trip),
        .pulse     (pulse),
        .bgood     (bgood),
        .cal       (cal),
        .trim      (trim),
        .run       (run),
        .start     (start),
        .ready     (ready),
        .error     (error),
        .trim_code (trim_code)
    );

    // ---- host counter: clk edges while the pulse is high, latched at its fall ----
    reg [11:0] run_cnt;    // edges counted in the pulse now high (saturates at 4095)
    reg [11:0] host_cnt;   // latched count of the last complete pulse
    reg [3:0]  conv_no;    // number of complete pulses, modulo 16
    reg        pulse_q;    // the pulse as seen at the previous edge

    initial begin
        run_cnt  = 12'd0;
        host_cnt = 12'd0;
        conv_no  = 4'd0;
        pulse_q  = 1'b0;
    end

    always @(posedge clk) begin
        pulse_q <= pulse;
        if (pulse === 1'b1) begin
            if (run_cnt != 12'hfff) run_cnt <= run_cnt + 12'd1;
        end else if (pulse_q === 1'b1) begin
            // first edge with the pulse low
            host_cnt <= run_cnt;
            conv_no  <= conv_no + 4'd1;
            run_cnt  <= 12'd0;
        end
    end

    assign dout = {cal, trim, run, start, ready, error, trim_code, host_cnt, conv_no};

endmodule

`default_nettype wire
