// Loop parameters of a known case for the params parser.
// CODES
localparam int FINE_MAX = 255;              // highest fine code
localparam int TRACK_FRAC_BITS = 10;        // fraction bits
localparam int TRACK_KP = 16;               // proportional gain
localparam int TRACK_KI = 1;                // integral gain
localparam int TRACK_INTEG_MAX = 256;       // integrator limit
localparam int TRACK_INTEG_SHIFT = 2;       // integrator into the phase, shifted
localparam int MASTER_BLANK_WORDS = 4;      // blanked words after idle
localparam int MASTER_LATENCY_CYCLES = 4;   // cycles from a master step to its votes
localparam int MASTER_AGREE_VOTES = 3;      // settled votes for a second step
localparam int ALIGN_WORD = 32'h3A5C_C5E1;  // a sized hex literal
