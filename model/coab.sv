`timescale 1ns / 1ps

module coab #(
    // defaults: the tt parameters that the model bench wrote in the CI run of c1c92a2, extracted
    // core, as the datasheet's Parameters by corner gives them

    // Q3 at the core current: vbe(T) = vg0 - (vg0 - vbe3_27) T/T0 - eta vt ln(T/T0)
    parameter real vbe3_27 = 0.51276,
    parameter real vg0 = 1.0015,
    parameter real eta = 1.850,

    // delta-VBE of Q1 against Q2: dvbe_27 (T/T0) (1 + tc1 dT + tc2 dT^2)
    parameter real dvbe_27 = 0.055043,
    parameter real dvbe_tc1 = 1.682e-4,
    parameter real dvbe_tc2 = 1.25e-8,

    // R1, and R2 at code 0 with every switch closed, in ohms at 27 C
    parameter real r1_27 = 547.93e3,
    parameter real r1_tc1 = -2.300e-3,
    parameter real r1_tc2 = 2.10e-6,
    parameter real r2_zero_27 = 4240.23e3,
    parameter real r2_zero_tc1 = -2.298e-3,
    parameter real r2_zero_tc2 = 2.10e-6,

    // trim segments, what each adds when its bit opens its switch
    parameter real segment0_27 = 26.957e3,
    parameter real segment1_27 = 53.913e3,
    parameter real segment2_27 = 107.826e3,
    parameter real segment3_27 = 215.653e3,
    parameter real segment4_27 = 431.307e3,
    parameter real segment5_27 = 862.619e3,
    parameter real segment_tc1 = -2.303e-3,
    parameter real segment_tc2 = 2.10e-6,

    // amplifier input offset, at the supply it was found at, and its change with the supply
    parameter real offset = -0.69e-6,
    parameter real offset_per_volt = -1.89e-6,
    parameter real vdd_nominal = 3.3,

    // supply current while enabled, at temp_nominal, and in power-down
    parameter real supply_current = 0.805e-6,
    parameter real temp_nominal = 27.0,
    parameter real powerdown_current = 0.93e-9,

    // VREF within 1% of final, from the supply passing vdd_min or from enable
    parameter real startup_delay = 165e-6,
    parameter real enable_delay = 158e-6,
    parameter real vdd_min = 2.0,

    // sink mirror ratios to the core current
    parameter real sink100_ratio = 1.0,
    parameter real sink200_ratio = 2.0,

    parameter real time_step = 1e-6
) (
    input real vdd,
    input real temp,
    input logic en,
    input logic pd,
    input logic [5:0] trim,
    output real vref,
    output real ibn100,
    output real ibn200,
    output real idd,
    output logic ready
);

    localparam real kelvin = 273.15;
    localparam real t0 = kelvin + 27.0;
    localparam real boltzmann_over_q = 8.617333262e-5;
    localparam real settled_band = 0.01;

    function automatic real quadratic(input real value_27, input real tc1, input real tc2,
                                      input real temp_c);
        real delta;
        delta = temp_c - 27.0;
        return value_27 * (1.0 + tc1 * delta + tc2 * delta * delta);
    endfunction

    function automatic real vbe3(input real temp_c);
        real kelvins;
        kelvins = temp_c + kelvin;
        return vg0 - (vg0 - vbe3_27) * kelvins / t0
            - eta * boltzmann_over_q * kelvins * $ln(kelvins / t0);
    endfunction

    function automatic real dvbe(input real temp_c);
        return quadratic(dvbe_27, dvbe_tc1, dvbe_tc2, temp_c) * (temp_c + kelvin) / t0;
    endfunction

    function automatic real r2(input logic [5:0] code, input real temp_c);
        real segments;
        segments = code[0] * segment0_27 + code[1] * segment1_27 + code[2] * segment2_27
            + code[3] * segment3_27 + code[4] * segment4_27 + code[5] * segment5_27;
        return quadratic(r2_zero_27, r2_zero_tc1, r2_zero_tc2, temp_c)
            + quadratic(segments, segment_tc1, segment_tc2, temp_c);
    endfunction

    function automatic real core_current(input real supply, input real temp_c);
        real input_offset;
        input_offset = offset + offset_per_volt * (supply - vdd_nominal);
        return (dvbe(temp_c) + input_offset) / quadratic(r1_27, r1_tc1, r1_tc2, temp_c);
    endfunction

    function automatic real vref_settled(input real supply, input real temp_c,
                                         input logic [5:0] code);
        return vbe3(temp_c) + r2(code, temp_c) * core_current(supply, temp_c);
    endfunction

    // start-up
    // the reference approaches its value with one time constant, so that it is within 1%
    // exactly one start-up delay after the supply or the enable
    logic on;
    logic powered;
    real started;
    real delay;
    real approach;

    assign powered = vdd >= vdd_min;
    assign on = powered && en === 1'b1 && pd === 1'b0;

    initial begin
        started = 0.0;
        delay = startup_delay;
    end

    always @(posedge powered) begin
        started = $realtime * 1e-9;
        delay = startup_delay;
    end

    always @(posedge on) begin
        if (($realtime * 1e-9) > started) begin
            started = $realtime * 1e-9;
            delay = enable_delay;
        end
    end

    // outputs
    always begin
        if (on) begin
            approach = 1.0 - $exp(-($realtime * 1e-9 - started) * $ln(1.0 / settled_band) / delay);
            vref = approach * vref_settled(vdd, temp, trim);
            ibn100 = approach * sink100_ratio * core_current(vdd, temp);
            ibn200 = approach * sink200_ratio * core_current(vdd, temp);
            idd = supply_current * core_current(vdd, temp) / core_current(vdd, temp_nominal);
            ready = ($realtime * 1e-9 - started) >= delay;
        end else begin
            vref = 0.0;
            ibn100 = 0.0;
            ibn200 = 0.0;
            idd = powered ? powerdown_current : 0.0;
            ready = 1'b0;
        end
        #(time_step * 1e9);
    end

endmodule
