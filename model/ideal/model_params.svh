// =============================================================================
// model_params.svh   ideal parameters of the pon-trim model
// =============================================================================
// Exact binary weights in units of the nominal 2 x 2 um MIM cell, nothing
// else on the top plates, no offsets, noise or memory.
localparam real    CU           = 8.8e-15;
localparam real    CP9          = 512 * CU;
localparam real    CP8          = 256 * CU;
localparam real    CP7          = 128 * CU;
localparam real    CP6          = 64 * CU;
localparam real    CP5          = 32 * CU;
localparam real    CP4          = 16 * CU;
localparam real    CP3          = 8 * CU;
localparam real    CP2          = 4 * CU;
localparam real    CP1          = 2 * CU;
localparam real    CP0          = 1 * CU;
localparam real    CPD          = 1 * CU;
localparam real    CPT          = 0.0;
localparam real    CN9          = 512 * CU;
localparam real    CN8          = 256 * CU;
localparam real    CN7          = 128 * CU;
localparam real    CN6          = 64 * CU;
localparam real    CN5          = 32 * CU;
localparam real    CN4          = 16 * CU;
localparam real    CN3          = 8 * CU;
localparam real    CN2          = 4 * CU;
localparam real    CN1          = 2 * CU;
localparam real    CN0          = 1 * CU;
localparam real    CND          = 1 * CU;
localparam real    CNT          = 0.0;
localparam real    OFFSET       = 0.0;
localparam real    FIRST_OFFSET = 0.0;
localparam real    STEP         = 1.38e-3;
localparam real    SIGMA        = 0.0;
localparam real    MEMORY       = 0.0;
localparam integer SEED         = 1;
