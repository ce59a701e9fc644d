// =============================================================================
// model_params.svh -- provisional model parameters, until the model bench writes them
// =============================================================================
// Typical-corner estimates from the cell sizes, the plan's budgets and the
// read_g4 run at tt on the extracted core (commit e7ba1a4). The model bench
// generates this file from its own block runs.

// -----------------------------------------------------------------------------
// Bias
// -----------------------------------------------------------------------------
localparam real T_BIAS_START = 180.0e-9;   // bias_start, tt

// -----------------------------------------------------------------------------
// Pixel and column load
// -----------------------------------------------------------------------------
// The column rises by 50 mV when the pixel reset is released, so the reset
// transistor leaves the diode about 60 mV above vrst.
localparam real VD_RESET     = 2.56;
localparam real CD_RESET     = 16.0e-15;   // 25 um2 diode at 2.5 V, follower gate
localparam real CD_SLOPE     = -1.5e-15;   // junction grading about 0.33
localparam real COL_RESET    = 1.313;
localparam real COL_GAIN     = 0.83;       // follower with body effect
localparam real COL_CURV     = 0.02;
localparam real REP_GAIN     = 0.83;
localparam real REP_CURV     = 0.02;
localparam real TAU_COL      = 22.0e-9;    // column tail in amplify, read_g4

// -----------------------------------------------------------------------------
// OTA with its capacitors
// -----------------------------------------------------------------------------
localparam real A0           = 5500.0;     // 75 dB at the swing ends, ota_gain
localparam real GM           = 350.0e-6;
localparam real I_SLEW       = 25.0e-6;    // sink less the emptied source branch
localparam real C_LOAD       = 1.35e-12;   // 1 pF, wiring, Cc, Cf series share

// -----------------------------------------------------------------------------
// Capacitor network, 31.2 fF quarter units
// -----------------------------------------------------------------------------
localparam real CS_P         = 499.2e-15;
localparam real CS_N         = 499.2e-15;
localparam real CF_P         = 124.8e-15;
localparam real CF_N         = 124.8e-15;
localparam real CG_P         = 374.4e-15;
localparam real CG_N         = 374.4e-15;
localparam real CPED_P       = 31.2e-15;
localparam real CPED_N       = 31.2e-15;
localparam real CX_P         = 100.0e-15;  // input pair gates, switches, wiring
localparam real CX_N         = 100.0e-15;
localparam real CC           = 100.0e-15;
localparam real CR           = 50.0e-15;

// -----------------------------------------------------------------------------
// Bench references
// -----------------------------------------------------------------------------
localparam real VCM          = 0.9;
localparam real VRST         = 2.5;
