`timescale 1ns / 1ps

// real-number model of the analog blocks: reference, integrator with its ota, comparator and dac
module riclock_model (
    input  logic       en,
    input  logic       clk,
    input  logic       phi,
    input  logic       win,
    input  logic       init,
    input  logic [4:0] trim,
    input  real        i_source,
    input  real        g_source,
    output logic       d,
    output real        vout,
    output real        v_in,
    output real        swing
);

    // parameters of one die at one condition, read from the file named by +parameters=
    real vdd, temp, vcm, cap, ota_offset, ota_gain, ota_fu;
    real comp_threshold, comp_hysteresis, comp_delay;
    real swap_rise, swap_fall, noise_density;
    real isrc_0, isrc_16, isrc_31, isnk_0, isnk_16, isnk_31;

    // the parking capacitor is not measured, its drawn value only sets the first decision of a window
    localparam real PARK_CAP = 1.0e-12;
    localparam real PERIOD = 781.25e-9;
    localparam real INIT_RAIL = 0.3;

    real    charge;
    real    park_charge;
    real    t_last;
    real    delay_ns;
    real    noise_charge;
    logic   decision;
    integer seed;
    logic   ready = 1'b0;

    // inputs as they have held since the last event
    logic held_phi;
    logic held_win;
    logic held_init;
    logic held_en;
    real  held_source;
    real  held_conductance;
    real  held_dac;

    // parameter file
    task automatic read_parameters;
        string  path;
        string  line;
        string  name;
        real    value;
        integer file;
        integer found;
        integer count;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "riclock_model: no +parameters= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "riclock_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "riclock_model: %s: cannot read '%s'", path, line);
            found++;
            if (name == "vdd")
                vdd = value;
            else if (name == "temp")
                temp = value;
            else if (name == "vcm_v")
                vcm = value;
            else if (name == "cap_f")
                cap = value;
            else if (name == "ota_offset_v")
                ota_offset = value;
            else if (name == "ota_gain")
                ota_gain = value;
            else if (name == "ota_fu_hz")
                ota_fu = value;
            else if (name == "comp_threshold_v")
                comp_threshold = value;
            else if (name == "comp_hysteresis_v")
                comp_hysteresis = value;
            else if (name == "comp_delay_s")
                comp_delay = value;
            else if (name == "swap_rise_c")
                swap_rise = value;
            else if (name == "swap_fall_c")
                swap_fall = value;
            else if (name == "isrc_0")
                isrc_0 = value;
            else if (name == "isrc_16")
                isrc_16 = value;
            else if (name == "isrc_31")
                isrc_31 = value;
            else if (name == "isnk_0")
                isnk_0 = value;
            else if (name == "isnk_16")
                isnk_16 = value;
            else if (name == "isnk_31")
                isnk_31 = value;
            else if (name == "noise_a2_hz")
                noise_density = value;
            else
                $fatal(1, "riclock_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (found != 19)
            $fatal(1, "riclock_model: %s holds %0d of the 19 parameters", path, found);
        if (cap <= 0.0 || ota_gain <= 1.0 || ota_fu <= 0.0 || comp_delay < 0.0 || comp_delay >= PERIOD / 2)
            $fatal(1, "riclock_model: %s: implausible capacitor, ota or comparator parameter", path);
    endtask

    initial begin
        read_parameters();
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        charge = 0.0;
        park_charge = 0.0;
        t_last = 0.0;
        noise_charge = $sqrt(noise_density * PERIOD / 2.0);
        delay_ns = comp_delay * 1e9;
        d = 1'b0;
        swing = 0.0;
        vout = vcm;
        v_in = vcm;
        held_phi = 1'b0;
        held_win = 1'b0;
        held_init = 1'b1;
        held_en = 1'b0;
        held_source = 0.0;
        held_conductance = 0.0;
        held_dac = 0.0;
        ready = 1'b1;
    end

    // dac law: the trim adds units to the master current, linear between the measured codes
    function automatic real trimmed(input real at_0, input real at_16, input real at_31, input logic [4:0] code);
        if (code <= 16)
            trimmed = at_0 + (at_16 - at_0) * code / 16.0;
        else
            trimmed = at_16 + (at_31 - at_16) * (code - 16) / 15.0;
    endfunction

    // virtual ground: in sits off vcm by the ota offset, its finite gain and its finite speed
    //   e = offset - (vout - vcm) / A0 + s i_total / (C w_u),  vout = v_in - s q / C,  i_total = i_source - g e + i_dac
    function automatic real error_at(input real sign, input real capacitance, input real held_charge);
        real speed;
        speed = sign / (capacitance * 2.0 * 3.14159265358979 * ota_fu);
        error_at = (ota_offset + sign * held_charge / (capacitance * ota_gain) + speed * (held_source + held_dac))
                   / (1.0 + 1.0 / ota_gain + speed * held_conductance);
    endfunction

    // charges brought up to now, then the new inputs taken and the outputs set
    task automatic advance;
        real now;
        real step;
        real sign;
        real error;
        now = $realtime * 1e-9;
        step = now - t_last;
        t_last = now;
        sign = held_phi ? 1.0 : -1.0;
        if (held_en && !held_init && held_win) begin
            error = error_at(sign, cap, charge);
            charge += sign * (held_source - held_conductance * error + held_dac) * step;
        end else if (held_en && !held_init) begin
            error = error_at(1.0, PARK_CAP, park_charge);
            park_charge += (held_source - held_conductance * error + held_dac) * step;
        end

        // plate swap with the charge its switches inject, and the capacitors emptied
        if (win && !held_win)
            swing = 0.0;
        if (en && win && held_win && phi != held_phi)
            charge += phi ? swap_rise : swap_fall;
        if (!en || !win)
            charge = 0.0;
        if (!en || init)
            park_charge = 0.0;

        held_phi = phi;
        held_win = win;
        held_init = init;
        held_en = en;
        held_source = i_source;
        held_conductance = g_source;
        held_dac = !en ? 0.0 : d ? -trimmed(isnk_0, isnk_16, isnk_31, trim) : trimmed(isrc_0, isrc_16, isrc_31, trim);

        sign = phi ? 1.0 : -1.0;
        if (!en || init) begin
            error = 0.0;
            vout = vcm - INIT_RAIL;
        end else if (win) begin
            error = error_at(sign, cap, charge);
            vout = vcm + error - sign * charge / cap;
            if ($abs(vout - vcm) > swing)
                swing = $abs(vout - vcm);
        end else begin
            error = error_at(1.0, PARK_CAP, park_charge);
            vout = vcm + error - park_charge / PARK_CAP;
        end
        v_in = vcm + error;
    endtask

    always @(phi or win or init or en or d or trim or i_source or g_source)
        if (ready)
            advance();

    // strobe: the comparator decides on vout before the swap, and the dac follows d after the delay
    // d is 1 when vout lies below vcm by more than the threshold, which the hysteresis moves after each decision
    always @(posedge clk)
        if (ready) begin
            advance();
            if (en) begin
                if (win)
                    charge += noise_charge * $dist_normal(seed, 0, 1000000) / 1.0e6;
                decision = vout - vcm < comp_threshold + (d ? -comp_hysteresis / 2.0 : comp_hysteresis / 2.0);
                d <= #(delay_ns) decision;
            end
        end

    always @(negedge en)
        d <= 1'b0;

endmodule
