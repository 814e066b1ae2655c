// -----------------------------------------------------------------------------
// hf_lna.va   Small-signal model of the noise-cancelling LNA
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module hf_lna(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical x, y, z, w;

    // ---------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------

    // input coupling and feedback
    parameter real cin   = 29e-12  from (0:inf);
    parameter real rf    = 360     from (0:inf);

    // matching device and its load
    parameter real gm1   = 28e-3   from (0:inf);
    parameter real gds1  = 1e-3    from [0:inf);
    parameter real gdsp  = 0.2e-3  from [0:inf);

    // common sources M2 and bleed, follower M3, into z
    parameter real gm2   = 60e-3   from (0:inf);
    parameter real gds2  = 2e-3    from [0:inf);
    parameter real gm3   = 12e-3   from (0:inf);
    parameter real gs3   = 0       from [0:inf);
    parameter real ag3   = 1       from (0:inf);
    parameter real gmb   = 15e-3   from [0:inf);
    parameter real agb   = 1       from (0:inf);
    parameter real gbz   = 0.1e-3  from [0:inf);

    // output follower and sink
    parameter real gm4   = 33e-3   from (0:inf);
    parameter real ag4   = 1       from (0:inf);
    parameter real gds4  = 1e-3    from [0:inf);
    parameter real gds5  = 0.5e-3  from [0:inf);
    parameter real k3    = 0;
    parameter real tw    = 10e-9   from (0:inf);

    // node and coupling capacitances
    parameter real cr    = 20e-15  from [0:inf);
    parameter real cx    = 0.5e-12 from [0:inf);
    parameter real cxy   = 50e-15  from [0:inf);
    parameter real cxz   = 50e-15  from [0:inf);
    parameter real cy    = 0.2e-12 from [0:inf);
    parameter real cyz   = 50e-15  from [0:inf);
    parameter real cz    = 0.3e-12 from [0:inf);
    parameter real czo   = 50e-15  from [0:inf);
    parameter real co    = 0.1e-12 from [0:inf);

    // white noise, drain current density over 4kT (gamma gm)
    parameter real n1    = 0       from [0:inf);
    parameter real np    = 0       from [0:inf);
    parameter real n2    = 0       from [0:inf);
    parameter real n3    = 0       from [0:inf);
    parameter real nb    = 0       from [0:inf);
    parameter real n4    = 0       from [0:inf);
    parameter real n5    = 0       from [0:inf);

    // operating point
    parameter real vx0   = 0.8;
    parameter real vz0   = 0.7;
    parameter real vo0   = 0.4;
    parameter real id1   = 2.4e-3  from [0:inf);
    parameter real id2   = 7.6e-3  from [0:inf);
    parameter real id4   = 3e-3    from [0:inf);
    parameter real id5   = 2.6e-3  from [0:inf);
    parameter real idd   = 13e-3   from [0:inf);

    real vx, vy, vz, vo, v4, fourkt;

    analog begin
        fourkt = 4 * `P_K * $temperature;

        // signal about the operating point; x and y share their DC level through Rf
        vx = V(x, vss) - vx0;
        vy = V(y, vss) - vx0;
        vz = V(z, vss) - vz0;
        vo = V(rfout, vss) - vo0;
        v4 = ag4 * vz - vo;

        // input coupling and feedback
        I(rfin, x) <+ ddt(cin * V(rfin, x));
        I(x, y)    <+ V(x, y) / rf;
        I(x, y)    <+ white_noise(fourkt / rf, "rf");

        // node x to y: M1 with Mp as its load
        I(y, vss)  <+ id1 + gm1 * vx + (gds1 + gdsp) * vy;
        I(vdd, y)  <+ id1;
        I(y, vss)  <+ white_noise(fourkt * n1, "m1");
        I(y, vss)  <+ white_noise(fourkt * np, "mp");

        // node z: M2 and the bleed from x, follower M3 from y. The bleed is
        // a pfet from vdd, so a rise at its gate takes current out of z.
        I(z, vss)  <+ id2 + gm2 * vx + gds2 * vz;
        I(vdd, z)  <+ id2 + gm3 * (ag3 * vy - vz) - (gs3 + gbz) * vz - gmb * agb * vx;
        I(z, vss)  <+ white_noise(fourkt * n2, "m2");
        I(z, vss)  <+ white_noise(fourkt * n3, "m3");
        I(z, vss)  <+ white_noise(fourkt * nb, "bleed");

        // output: follower M4 from z, sink M5
        I(vdd, rfout) <+ id4 + gm4 * v4 - gds4 * vo;
        I(rfout, vss) <+ id5 + gds5 * vo;
        I(rfout, vss) <+ white_noise(fourkt * n4, "m4");
        I(rfout, vss) <+ white_noise(fourkt * n5, "m5");

        // Distortion. On the extracted amplifier at tt the output follower
        // makes half of the compression from the EMF to rfout and M1 the
        // rest, so one cubic at M4, fitted against the source EMF, stands for
        // both. It acts on M4's signal alone, through a 16 MHz high pass at
        // node w, because on the full v4 it gives the DC equation at rfout
        // two more roots, some 0.2 V either side, that the operating point
        // can land on.
        I(w, vss)     <+ V(w, vss) - ddt(tw * (v4 - V(w, vss)));
        I(vdd, rfout) <+ k3 * V(w, vss) * V(w, vss) * V(w, vss);

        // rest of the supply current: bias core and references
        I(vdd, vss) <+ idd - id1 - id2 - id4;

        // capacitances
        I(rfin, vss)  <+ ddt(cr * V(rfin, vss));
        I(x, vss)     <+ ddt(cx * V(x, vss));
        I(x, y)       <+ ddt(cxy * V(x, y));
        I(x, z)       <+ ddt(cxz * V(x, z));
        I(y, vss)     <+ ddt(cy * V(y, vss));
        I(y, z)       <+ ddt(cyz * V(y, z));
        I(z, vss)     <+ ddt(cz * V(z, vss));
        I(z, rfout)   <+ ddt(czo * V(z, rfout));
        I(rfout, vss) <+ ddt(co * V(rfout, vss));
    end
endmodule
