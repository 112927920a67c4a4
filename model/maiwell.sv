`timescale 1ns / 1ps

module maiwell #(
    parameter real vth_fit = 9.2,
    parameter real rout_fit = 9.8e3,
    parameter real vref = 1.0,
    parameter real divider_ratio = 2.0 / 14.0,
    parameter real divider_resistance = 700e3,
    parameter real ota_gain = 1e3,
    parameter real ota_offset = 0.0,
    parameter real ota_gbw = 20e3,
    parameter real ota_zero = 10e3,
    parameter real ota_slew = 40e3,
    parameter real ota_low = 0.0,
    parameter real ota_high = 0.9,
    parameter real shunt_gm = 5e-3,
    parameter real shunt_threshold = 0.8,
    parameter real shunt_limit = 2.7e-3,
    parameter real capacitance = 2e-9,
    parameter real load_current = 100e-6,
    parameter real time_step = 5e-9
) (
    input  logic [1:0] control,
    output logic [15:0] code
);

    localparam real pi = 3.14159265358979;
    localparam real middle = (ota_low + ota_high) / 2.0;
    localparam real millivolt = 1e-3;

    function automatic real limit(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    logic enable, load;
    assign {enable, load} = control;

    real vneg, miller, ctl, vopen, tap, error, rate, shunt, current;

    // every node at ground
    initial begin
        vneg = 0.0;
        miller = 0.0;
        ctl = 0.0;
        code = 16'd0;
    end

    always begin
        #(time_step * 1s);

        // pump
        vopen = enable ? -vth_fit : 0.0;

        // divider
        tap = vref + (vneg - vref) * divider_ratio;

        // ota
        // The nulling resistor's zero stays in: with the pole alone the loop kept under 10 degrees of margin and
        // the start-up rang for over 100 us (doc/notes/model-ota-zero.md).
        error = tap - ota_offset;
        rate = limit(2.0 * pi * ota_gbw * (error - (miller - middle) / ota_gain), -ota_slew, ota_slew);
        miller = limit(miller + rate * time_step, ota_low, ota_high);
        ctl = limit(miller + rate / (2.0 * pi * ota_zero), ota_low, ota_high);

        // shunt, which can't lift vneg over vss
        shunt = enable && vneg < 0.0 ? limit(shunt_gm * (shunt_threshold - ctl), 0.0, shunt_limit) : 0.0;

        // sensor
        current = (vopen - vneg) / rout_fit + (vref - vneg) / divider_resistance + shunt
                  + (load ? load_current : 0.0);
        vneg = vneg + current * time_step / capacitance;

        code = 16'($rtoi(limit(vneg / millivolt, -32768.0, 32767.0) + (vneg < 0.0 ? -0.5 : 0.5)));
    end

endmodule
