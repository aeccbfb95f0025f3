`include "constants.vams"
`include "disciplines.vams"

module ginra(vdd, vss, vref, pd, b0, b1, b2, b3, b4, b5, b6, b7, out);
    inout vdd, vss, vref, pd, b0, b1, b2, b3, b4, b5, b6, b7, out;
    electrical vdd, vss, vref, pd, b0, b1, b2, b3, b4, b5, b6, b7, out;
    electrical settled;
    electrical lag0, lag1, lag2, lag3, lag4, lag5, lag6, lag7;

    // LADDER
    // Levels are taken at vref_cal and scale with the reference.
    parameter real vref_cal = 0.5 from (0:inf);
    parameter real level0 = 0.0;                        // lad at code 0, V
    parameter real weight0 = 0.5/256;                   // lad step of each bit alone, V
    parameter real weight1 = 0.5/128;
    parameter real weight2 = 0.5/64;
    parameter real weight3 = 0.5/32;
    parameter real weight4 = 0.5/16;
    parameter real weight5 = 0.5/8;
    parameter real weight6 = 0.5/4;
    parameter real weight7 = 0.5/2;

    // LADDER DYNAMICS
    // Each leg reaches lad through its own first-order lag, so the major carries glitch as the MSB
    // leg arrives ahead of the others. Zero leaves a leg without lag.
    parameter real tau0 = 0 from [0:inf);               // lag of each leg to lad, s
    parameter real tau1 = 0 from [0:inf);
    parameter real tau2 = 0 from [0:inf);
    parameter real tau3 = 0 from [0:inf);
    parameter real tau4 = 0 from [0:inf);
    parameter real tau5 = 0 from [0:inf);
    parameter real tau6 = 0 from [0:inf);
    parameter real tau7 = 0 from [0:inf);

    // BUFFER
    parameter real offset8 = 0.0;                       // out - lad at codes 8, 128 and 255, V
    parameter real offset128 = 0.0;
    parameter real offset255 = 0.0;
    parameter real bandwidth = 148e3 from (0:inf);      // closed-loop, Hz, the loop's unity gain at code 128, tt
    parameter real supply_current = 4.6e-6 from [0:inf);
    parameter real pd_current = 30e-9 from [0:inf);     // vdd current in power-down, A

    // CODE PINS
    // A bit is a tanh step at half the supply, so the model stays continuous.
    parameter real threshold_width = 10e-3 from (0:inf);

    real scale, down, d0, d1, d2, d3, d4, d5, d6, d7;
    real lad, x8, x128, x255, offset, tau;

    analog begin
        scale = V(vref, vss)/vref_cal;

        // POWER-DOWN AND BITS
        down = 0.5*(1 + tanh((V(pd, vss) - 0.5*V(vdd, vss))/threshold_width));
        d0 = 0.5*(1 + tanh((V(b0, vss) - 0.5*V(vdd, vss))/threshold_width));
        d1 = 0.5*(1 + tanh((V(b1, vss) - 0.5*V(vdd, vss))/threshold_width));
        d2 = 0.5*(1 + tanh((V(b2, vss) - 0.5*V(vdd, vss))/threshold_width));
        d3 = 0.5*(1 + tanh((V(b3, vss) - 0.5*V(vdd, vss))/threshold_width));
        d4 = 0.5*(1 + tanh((V(b4, vss) - 0.5*V(vdd, vss))/threshold_width));
        d5 = 0.5*(1 + tanh((V(b5, vss) - 0.5*V(vdd, vss))/threshold_width));
        d6 = 0.5*(1 + tanh((V(b6, vss) - 0.5*V(vdd, vss))/threshold_width));
        d7 = 0.5*(1 + tanh((V(b7, vss) - 0.5*V(vdd, vss))/threshold_width));

        // LEG LAGS
        I(lag0) <+ V(lag0) - d0;
        I(lag0) <+ ddt(tau0*V(lag0));
        I(lag1) <+ V(lag1) - d1;
        I(lag1) <+ ddt(tau1*V(lag1));
        I(lag2) <+ V(lag2) - d2;
        I(lag2) <+ ddt(tau2*V(lag2));
        I(lag3) <+ V(lag3) - d3;
        I(lag3) <+ ddt(tau3*V(lag3));
        I(lag4) <+ V(lag4) - d4;
        I(lag4) <+ ddt(tau4*V(lag4));
        I(lag5) <+ V(lag5) - d5;
        I(lag5) <+ ddt(tau5*V(lag5));
        I(lag6) <+ V(lag6) - d6;
        I(lag6) <+ ddt(tau6*V(lag6));
        I(lag7) <+ V(lag7) - d7;
        I(lag7) <+ ddt(tau7*V(lag7));

        // LADDER LEVEL
        lad = scale*(level0 + weight0*V(lag0) + weight1*V(lag1) + weight2*V(lag2) + weight3*V(lag3)
                     + weight4*V(lag4) + weight5*V(lag5) + weight6*V(lag6) + weight7*V(lag7));

        // OFFSET THROUGH CODES 8, 128 AND 255
        // The offset follows the output level, so its nodes stay at the levels taken at vref_cal.
        x8 = level0 + weight3;
        x128 = level0 + weight7;
        x255 = level0 + weight0 + weight1 + weight2 + weight3 + weight4 + weight5 + weight6 + weight7;
        offset = offset8*(lad - x128)*(lad - x255)/((x8 - x128)*(x8 - x255))
               + offset128*(lad - x8)*(lad - x255)/((x128 - x8)*(x128 - x255))
               + offset255*(lad - x8)*(lad - x128)/((x255 - x8)*(x255 - x128));

        // ONE POLE
        // In power-down the output falls to vss through the same pole.
        tau = 1/(`M_TWO_PI*bandwidth);
        I(settled) <+ V(settled) - (1 - down)*(lad + offset);
        I(settled) <+ ddt(tau*V(settled));
        V(out, vss) <+ V(settled);

        // SUPPLY
        I(vdd, vss) <+ (1 - down)*supply_current + down*pd_current;
    end
endmodule
