// Capravo model parameters, typical corner (tt, 1.2 V, 27 C): ROUGH VALUES typed from the recorded
// tt sweeps of doc/sweeps.md (first cut, schematic) and the README's duty and start-up figures, with
// C_T taken as 20 fF. Not from a fit: the model bench's tt fit replaces this file (make model-params).
localparam real VDD        = 1.2;      // V, the corner's supply
localparam real TEMP_C     = 27.0;     // C, the corner's temperature
localparam real C_T        = 20e-15;   // F, the stage load that the conductances refer to
localparam real GI         = 49.7;     // S/A, starving conductance per ampere of band current
localparam real RS         = 2764.0;   // Ohm, the inverter stack's series resistance
localparam real G0         = 5.29e-6;  // S, TG conductance scale
localparam real VT         = 0.364;    // V, TG threshold
localparam real NS         = 1.3;      // TG slope factor
localparam real GFI        = 0.2214;   // S/A, floor-pair conductance per ampere of band current
localparam real D0         = 31.1;     // %, duty at VDT = 0
localparam real D1         = 43.7;     // %, duty slope in VDT / VDD
localparam real D2         = -3.8;     // %, duty curvature in (VDT / VDD)^2
localparam real DUTY_F     = 500e6;    // Hz, the frequency of the duty points
localparam real SU_T0      = 15e-9;    // s, start-up: the bias settling time
localparam real SU_K       = 3.0;      // start-up: periods after it
localparam real IBIAS_STOP = 2e-6;     // A, the ring stops below this IBIAS
