// notch_shim: notch_ctrl and the bench-side host counter behind one input vector and one output
// vector, for ngspice's d_cosim with Icarus (simulation="ivlng"). Not synthesised: the host
// counter stands for the host, which counts the pulse at 100 MHz.
//
// d_cosim connects a vector port most significant bit first: the k-th node of the instance's
// input list is din[5-k], the k-th node of its output list is dout[30-k]. ngspice's Icarus
// bridge (ivlng) holds a port's value in one 32-bit word, so no port may be wider than 31 bits
// (a 39-bit output port hung the simulation at its first change, see failures).
//
//   input list  (6):  clk rst_n conv trip pulse bgood
//     din[5] clk     host clock, 100 MHz, from a digital source on the bench
//     din[4] rst_n   asynchronous reset, active low
//     din[3] conv    conversion request (level)
//     din[2] trip    comparator output, through an adc_bridge
//     din[1] pulse   the pulse output, through an adc_bridge
//     din[0] bgood   bias good, through an adc_bridge
//
//   output list (31): cal trim4 trim3 trim2 trim1 trim0 run start ready error
//                     tc4 tc3 tc2 tc1 tc0 hc11 .. hc0 nc3 .. nc0
//     dout[30]     cal
//     dout[29:25]  trim[4:0]
//     dout[24]     run
//     dout[23]     start
//     dout[22]     ready
//     dout[21]     error
//     dout[20:16]  trim_code[4:0]
//     dout[15:4]   host count of the last conversion, hc[11:0]: clk rising edges seen with the
//                  pulse high, latched at the pulse's fall; saturates at 4095 (40.95 us, twice
//                  the watchdog)
//     dout[3:0]    conversion number nc[3:0]: pulses counted so far, modulo 16, latched with
//                  the count
//
// The count and the number change once per conversion, at the first clock edge that sees the
// pulse low, so the outputs that only the bench reads cost the analog solver nothing between
// conversions.

`timescale 1ns/1ps
`default_nettype none

module notch_shim (
    input  wire  [5:0]  din,
    output wire  [30:0] dout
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

    // ---- host counter (bench side): counts clk rising edges while the pulse is high ----
    reg [11:0] run_cnt;    // edges counted in the pulse now high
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
            // first edge with the pulse low: latch the count and the conversion number
            host_cnt <= run_cnt;
            conv_no  <= conv_no + 4'd1;
            run_cnt  <= 12'd0;
        end
    end

    assign dout = {cal, trim, run, start, ready, error, trim_code, host_cnt, conv_no};

endmodule

`default_nettype wire
