`include "constants.vams"
`include "disciplines.vams"

// smooth max(x, 0) with a knee of width scale, written so that exp never overflows
`define softplus(x, scale) ((x) > 0 ? (x) + (scale)*ln(1 + exp(-(x)/(scale))) : (scale)*ln(1 + exp((x)/(scale))))

// first stage: pair into the mirror, trim dac on load_a
module litos_stage1(ref, fb, load_a, vss);
    inout ref, fb, load_a, vss;
    electrical ref, fb, load_a, vss;

    parameter real gm1 = 1.0e-3 from (0:inf);
    parameter real r1 = 10.0e6 from (0:inf);
    parameter real c1 = 1.0e-12 from [0:inf);
    parameter real vos = 0.0;
    parameter real itail = 80.0e-6 from (0:inf);
    parameter real itrim = 20.0e-9;
    parameter real code = 16.0 from [0:31];
    parameter real vla0 = 0.5;

    real vid;

    analog begin
        vid = V(ref, vss) - V(fb, vss) - vos;

        // pair current limited by the tail
        I(vss, load_a) <+ itail*tanh(gm1*vid/itail);

        // dac sinks its share from load_a, mid-scale at code 15.5
        I(load_a, vss) <+ itrim*(code - 15.5);

        I(load_a, vss) <+ (V(load_a, vss) - vla0)/r1;
        I(load_a, vss) <+ c1*ddt(V(load_a, vss));
    end
endmodule

// second stage onto the pass gate, gate switch closed
module litos_stage2(vin, load_a, gate, vss);
    inout vin, load_a, gate, vss;
    electrical vin, load_a, gate, vss;

    parameter real gm2 = 20.0e-6 from (0:inf);
    parameter real r2 = 20.0e6 from (0:inf);
    parameter real c2 = 0.2e-12 from [0:inf);
    parameter real i2 = 2.5e-6 from (0:inf);
    parameter real vla0 = 0.5;
    parameter real vg0 = 2.4;
    parameter real gclamp = 1.0e-3 from (0:inf);
    parameter real vsoft = 25.0e-3 from (0:inf);
    parameter real vfall = 0.58 from (0:inf);
    parameter real nfall = 16.0 from (0:inf);
    parameter real ibound = 10.0e-6 from (0:inf);
    parameter real vrise = 0.45 from (0:inf);
    parameter real nrise = 64.0 from (0:inf);

    real ifall, irise;

    analog begin
        I(gate, vss) <+ i2*tanh(gm2*(V(load_a, vss) - vla0)/i2);
        I(gate, vss) <+ (V(gate, vss) - vg0)/r2;
        I(gate, vss) <+ c2*ddt(V(gate, vss));

        // slew clamps: beyond their dead bands about vla0 they hold load_a and
        // mirror the current they take onto the gate, the pull-down up to ibound
        ifall = gclamp*`softplus(V(load_a, vss) - vla0 - vfall, vsoft);
        irise = gclamp*`softplus(vla0 - vrise - V(load_a, vss), vsoft);
        I(load_a, vss) <+ ifall - irise;
        I(gate, vss) <+ ibound*tanh(nfall*ifall/ibound) - nrise*irise;

        // out2 stays between the rails
        I(gate, vin) <+ gclamp*`softplus(V(gate, vin), vsoft);
        I(vss, gate) <+ gclamp*`softplus(V(vss, gate), vsoft);
    end
endmodule

// pass pmos with rz and cc from gate to vout
// gm follows the current as gm0*(id/ip0)^kgm, so id rises from ip0 at vsg0 as below
module litos_pass_model(vin, gate, vout);
    inout vin, gate, vout;
    electrical vin, gate, vout, comp;

    parameter real ip0 = 1.0e-3 from (0:inf);
    parameter real vsg0 = 1.0;
    parameter real vsd0 = 2.1;
    parameter real gm0 = 20.0e-3 from (0:inf);
    parameter real kgm = 0.5 from [0:0.95];
    parameter real gds0 = 50.0e-6 from [0:inf);
    parameter real kgds = 1.0;
    parameter real cgs0 = 1.0e-12 from [0:inf);
    parameter real kcgs = 0.0;
    parameter real cgd0 = 0.2e-12 from [0:inf);
    parameter real kcgd = 0.0;
    parameter real rz = 50.0e3 from (0:inf);
    parameter real cc = 118.0e-12 from (0:inf);
    parameter real xsoft = 0.01 from (0:inf);

    real x, share, ratio, id;

    analog begin
        x = 1 + (1 - kgm)*gm0*(V(vin, gate) - vsg0)/ip0;
        share = `softplus(x, xsoft);
        ratio = pow(share, 1/(1 - kgm));
        id = ip0*ratio + gds0*pow(ratio, kgds)*(V(vin, vout) - vsd0);
        I(vin, vout) <+ id;

        I(gate, vin) <+ cgs0*pow(ratio, kcgs)*ddt(V(gate, vin));
        I(gate, vout) <+ cgd0*pow(ratio, kcgd)*ddt(V(gate, vout));

        I(gate, comp) <+ V(gate, comp)/rz;
        I(comp, vout) <+ cc*ddt(V(comp, vout));
    end
endmodule

module litos_divider_model(top, fb, vss);
    inout top, fb, vss;
    electrical top, fb, vss;

    parameter real rtop = 60.0e3 from (0:inf);
    parameter real rbot = 60.0e3 from (0:inf);
    parameter real cfb = 0.1e-12 from [0:inf);

    analog begin
        I(top, fb) <+ V(top, fb)/rtop;
        I(fb, vss) <+ V(fb, vss)/rbot;
        I(fb, vss) <+ cfb*ddt(V(fb, vss));
    end
endmodule

// down-shifter as a smooth step on out2, high while out2 sits above vth
module litos_comparator_model(gate, vlogic, cmp, vss);
    inout gate, vlogic, cmp, vss;
    electrical gate, vlogic, cmp, vss;

    parameter real vth = 2.0;
    parameter real vwidth = 10.0e-3 from (0:inf);
    parameter real rout = 1.0e3 from (0:inf);

    analog begin
        I(cmp, vss) <+ (V(cmp, vss) - 0.5*V(vlogic, vss)*(1 + tanh((V(gate, vss) - vth)/vwidth)))/rout;
    end
endmodule
