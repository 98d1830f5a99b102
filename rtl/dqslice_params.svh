// Loop gains, limits, time-outs and blanking counts of the slice logic, included in each module.
// CODES
localparam int FINE_MAX = 255;              // highest fine code
localparam int TAP_MAX = 7;                 // highest coarse tap
localparam int DRIFT_ROOM = 14;             // codes kept below and above the centre for drift
localparam int MASTER_START = 40;           // master code after reset and retrain, below one UI

// TRACKING LOOP
localparam int TRACK_FRAC_BITS = 10;        // fraction bits of the phase accumulator
localparam int TRACK_KP = 16;               // proportional gain, accumulator units a vote
localparam int TRACK_KI = 1;                // integral gain, integrator units a vote
localparam int TRACK_INTEG_MAX = 256;       // integrator limit, accumulator units a word
localparam int TRACK_INTEG_SHIFT = 2;       // integrator into the phase divided by 2^shift

// MASTER LOOP
localparam int MASTER_BLANK_WORDS = 1;      // words after idle with no master votes
localparam int MASTER_LATENCY_CYCLES = 4;   // clk250 cycles from a master step to its own votes
localparam int MASTER_AGREE_VOTES = 3;      // settled votes of one sign that allow a second step
localparam int MIN_PER_UI = 32;             // fewest codes per UI the lock accepts, 15.6 ps a code
localparam int MAX_PER_UI = 227;            // most codes per UI, FINE_MAX - 2 * DRIFT_ROOM
localparam int MASTER_LOCK_WORDS = 32;      // counted words in the zone before N is taken

// EYE SWEEP
localparam int SWEEP_WORDS = 2;             // counted words a code step
localparam int SWEEP_CONFIRM = 3;           // code steps of one sign that confirm it
localparam int SWEEP_MIN_VOTES = 8;         // smallest summed vote of a verdict that has a sign
localparam int SWEEP_SETTLE = 3;            // words left to pass after each code step
localparam int SWEEP_TIMEOUT_WORDS = 120000; // word clock cycles from reset to cal_fail
localparam int SETTLE_WORDS = 64;           // counted words of tracking before the alignment
localparam int ALIGN_TRIES = 8;             // training bursts searched for the alignment word
localparam int ALIGN_WORD = 32'h3A5C_C5E1;  // first word after the preamble in training bursts

// GEARBOXES AND GAPS
localparam int IDLE_CYCLES = 16;            // clk250 cycles with no byte that mean idle
localparam int FIFO_DEPTH = 8;              // rx FIFO entries
localparam int PG_RST_WORDS = 2;            // length of the phase generator reset pulse
localparam int PRBS_SEED = 127;             // PRBS7 generator state after reset
