// Copied by make model-params from the model bench's run `signoff sim signoff/capravo.toml model --corner tt`
// on commit 091ffad, 2026-12-26; its folder was build/model-params.
// Capravo model parameters for corner tt (1.2 V, 27 C): written by the model
// bench (python3 -m capravo.bench model), fitted to its transistor run of the analog macro with the core
// extracted, in build/model-params/spec/model/tt.
localparam real VDD        = 1.200000e+00;  // V, the corner's supply
localparam real TEMP_C     = 2.700000e+01;  // C, the corner's temperature
localparam real C_T        = 1.460148e-14;  // F, the stage load that the conductances refer to: a stage's A and T wiring, extracted
localparam real GI         = 3.634543e+01;  // S/A, starving conductance per ampere of band current
localparam real RS         = 2.783317e+03;  // Ohm, the inverter stack's series resistance
localparam real G0         = 2.749580e-05;  // S, TG conductance scale
localparam real VT         = 5.066853e-01;  // V, TG threshold
localparam real NS         = 1.117030e+00;  // TG slope factor
localparam real GFI        = 1.186009e-01;  // S/A, floor-pair conductance per ampere of band current
localparam real D0         = 3.005573e+01;  // %, duty at VDT = 0
localparam real D1         = 4.990158e+01;  // %, duty slope in VDT / VDD
localparam real D2         = -5.498156e+00;  // %, duty curvature in (VDT / VDD)^2
localparam real DUTY_F     = 5.201704e+08;  // Hz, the frequency at which the duty points were taken
localparam real SU_T0      = 9.976220e-09;  // s, start-up: the bias settling time
localparam real SU_K       = 2.606773e+00;  // start-up: periods after it
localparam real IBIAS_STOP = 2.000000e-06;  // A, the ring stops below this IBIAS
