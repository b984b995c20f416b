// ==============================================================================
// hokrel_fit.svh - fitted model parameters, written by hokrel/fit.py
// ==============================================================================
// Generated from the model bench's fits at every corner of one sign-off run (make model-fit).
// Edit the generator, not this file.

localparam int FIT_T_FIT           = 0;
localparam int FIT_VT_LOGIC        = 1;
localparam int FIT_K_CONTROL       = 2;
localparam int FIT_ALPHA_CONTROL   = 3;
localparam int FIT_MU_CONTROL      = 4;
localparam int FIT_K_ROW           = 5;
localparam int FIT_ALPHA_ROW       = 6;
localparam int FIT_MU_ROW          = 7;
localparam int FIT_K_OUTPUT        = 8;
localparam int FIT_ALPHA_OUTPUT    = 9;
localparam int FIT_MU_OUTPUT       = 10;
localparam int FIT_K_PRODUCTION    = 11;
localparam int FIT_TAU_PRODUCTION  = 12;
localparam int FIT_K_SCREEN        = 13;
localparam int FIT_TAU_SCREEN      = 14;
localparam int FIT_I_CELL          = 15;
localparam int FIT_VT_CELL         = 16;
localparam int FIT_ALPHA_CELL      = 17;
localparam int FIT_MU_CELL         = 18;
localparam int FIT_MU_REPLICA      = 19;
localparam int FIT_C_BITLINE       = 20;
localparam int FIT_WORDLINE_RISE   = 21;
localparam int FIT_RISE_TC         = 22;
localparam int FIT_MU_BITLINE      = 23;

function automatic real hokrel_fit(input int corner, input int item);
    hokrel_fit = 0.0;
    case (corner)
        0: case (item)  // tt
             0: hokrel_fit = 25;           // T_FIT
             1: hokrel_fit = 0.9725;       // VT_LOGIC
             2: hokrel_fit = 0.205058;     // K_CONTROL
             3: hokrel_fit = 1.20169;      // ALPHA_CONTROL
             4: hokrel_fit = 0.0465503;    // MU_CONTROL
             5: hokrel_fit = 0.204862;     // K_ROW
             6: hokrel_fit = 1.31569;      // ALPHA_ROW
             7: hokrel_fit = -0.0499632;   // MU_ROW
             8: hokrel_fit = 0.260773;     // K_OUTPUT
             9: hokrel_fit = 1.44475;      // ALPHA_OUTPUT
            10: hokrel_fit = 0.00349333;   // MU_OUTPUT
            11: hokrel_fit = 0.244087;     // K_PRODUCTION
            12: hokrel_fit = 6.32914;      // TAU_PRODUCTION
            13: hokrel_fit = 0.204242;     // K_SCREEN
            14: hokrel_fit = 5.92702;      // TAU_SCREEN
            15: hokrel_fit = 23.7354;      // I_CELL
            16: hokrel_fit = 0.7425;       // VT_CELL
            17: hokrel_fit = 1.47588;      // ALPHA_CELL
            18: hokrel_fit = 1.07841;      // MU_CELL
            19: hokrel_fit = 0.227276;     // MU_REPLICA
            20: hokrel_fit = 30.1652;      // C_BITLINE
            21: hokrel_fit = 0.400992;     // WORDLINE_RISE
            22: hokrel_fit = 0.0021768;    // RISE_TC
            23: hokrel_fit = -0.568446;    // MU_BITLINE
            default: hokrel_fit = 0.0;
        endcase
        1: case (item)  // ss
             0: hokrel_fit = 85;           // T_FIT
             1: hokrel_fit = 0.8625;       // VT_LOGIC
             2: hokrel_fit = 0.28377;      // K_CONTROL
             3: hokrel_fit = 1.35992;      // ALPHA_CONTROL
             4: hokrel_fit = -0.128485;    // MU_CONTROL
             5: hokrel_fit = 0.278668;     // K_ROW
             6: hokrel_fit = 1.45484;      // ALPHA_ROW
             7: hokrel_fit = -0.255932;    // MU_ROW
             8: hokrel_fit = 0.389913;     // K_OUTPUT
             9: hokrel_fit = 1.59134;      // ALPHA_OUTPUT
            10: hokrel_fit = -0.216566;    // MU_OUTPUT
            11: hokrel_fit = 0.425581;     // K_PRODUCTION
            12: hokrel_fit = 3.66709;      // TAU_PRODUCTION
            13: hokrel_fit = 0.38077;      // K_SCREEN
            14: hokrel_fit = 3.10625;      // TAU_SCREEN
            15: hokrel_fit = 15.3218;      // I_CELL
            16: hokrel_fit = 0.71;         // VT_CELL
            17: hokrel_fit = 1.45001;      // ALPHA_CELL
            18: hokrel_fit = 1.04534;      // MU_CELL
            19: hokrel_fit = 0.377391;     // MU_REPLICA
            20: hokrel_fit = 28.0258;      // C_BITLINE
            21: hokrel_fit = 0.498838;     // WORDLINE_RISE
            22: hokrel_fit = 0.0019947;    // RISE_TC
            23: hokrel_fit = -0.460513;    // MU_BITLINE
            default: hokrel_fit = 0.0;
        endcase
        2: case (item)  // ff
             0: hokrel_fit = 85;           // T_FIT
             1: hokrel_fit = 0.89;         // VT_LOGIC
             2: hokrel_fit = 0.199622;     // K_CONTROL
             3: hokrel_fit = 1.19461;      // ALPHA_CONTROL
             4: hokrel_fit = 0.0957392;    // MU_CONTROL
             5: hokrel_fit = 0.201907;     // K_ROW
             6: hokrel_fit = 1.28069;      // ALPHA_ROW
             7: hokrel_fit = 0.0577356;    // MU_ROW
             8: hokrel_fit = 0.240996;     // K_OUTPUT
             9: hokrel_fit = 1.43655;      // ALPHA_OUTPUT
            10: hokrel_fit = 0.111206;     // MU_OUTPUT
            11: hokrel_fit = 0.0793362;    // K_PRODUCTION
            12: hokrel_fit = 10.0999;      // TAU_PRODUCTION
            13: hokrel_fit = 0.110316;     // K_SCREEN
            14: hokrel_fit = 7.63997;      // TAU_SCREEN
            15: hokrel_fit = 20.2701;      // I_CELL
            16: hokrel_fit = 0.6475;       // VT_CELL
            17: hokrel_fit = 1.50977;      // ALPHA_CELL
            18: hokrel_fit = 1.08401;      // MU_CELL
            19: hokrel_fit = 0.127208;     // MU_REPLICA
            20: hokrel_fit = 30.3811;      // C_BITLINE
            21: hokrel_fit = 0.442039;     // WORDLINE_RISE
            22: hokrel_fit = 0.00270831;   // RISE_TC
            23: hokrel_fit = -0.77354;     // MU_BITLINE
            default: hokrel_fit = 0.0;
        endcase
        3: case (item)  // sf
             0: hokrel_fit = 85;           // T_FIT
             1: hokrel_fit = 0.8975;       // VT_LOGIC
             2: hokrel_fit = 0.232217;     // K_CONTROL
             3: hokrel_fit = 1.26086;      // ALPHA_CONTROL
             4: hokrel_fit = -0.239933;    // MU_CONTROL
             5: hokrel_fit = 0.233732;     // K_ROW
             6: hokrel_fit = 1.36647;      // ALPHA_ROW
             7: hokrel_fit = -0.380308;    // MU_ROW
             8: hokrel_fit = 0.300302;     // K_OUTPUT
             9: hokrel_fit = 1.54174;      // ALPHA_OUTPUT
            10: hokrel_fit = -0.391321;    // MU_OUTPUT
            11: hokrel_fit = 0.279951;     // K_PRODUCTION
            12: hokrel_fit = 5.82454;      // TAU_PRODUCTION
            13: hokrel_fit = 0.24021;      // K_SCREEN
            14: hokrel_fit = 5.28649;      // TAU_SCREEN
            15: hokrel_fit = 18.4404;      // I_CELL
            16: hokrel_fit = 0.6425;       // VT_CELL
            17: hokrel_fit = 1.48261;      // ALPHA_CELL
            18: hokrel_fit = 1.00969;      // MU_CELL
            19: hokrel_fit = -0.0171614;   // MU_REPLICA
            20: hokrel_fit = 29.7872;      // C_BITLINE
            21: hokrel_fit = 0.415016;     // WORDLINE_RISE
            22: hokrel_fit = 0.00330813;   // RISE_TC
            23: hokrel_fit = -1.09942;     // MU_BITLINE
            default: hokrel_fit = 0.0;
        endcase
        4: case (item)  // fs
             0: hokrel_fit = -40;          // T_FIT
             1: hokrel_fit = 0.98;         // VT_LOGIC
             2: hokrel_fit = 0.192181;     // K_CONTROL
             3: hokrel_fit = 1.27682;      // ALPHA_CONTROL
             4: hokrel_fit = 0.0282942;    // MU_CONTROL
             5: hokrel_fit = 0.191909;     // K_ROW
             6: hokrel_fit = 1.38595;      // ALPHA_ROW
             7: hokrel_fit = -0.0735475;   // MU_ROW
             8: hokrel_fit = 0.240408;     // K_OUTPUT
             9: hokrel_fit = 1.48771;      // ALPHA_OUTPUT
            10: hokrel_fit = -0.00120945;  // MU_OUTPUT
            11: hokrel_fit = 0.231358;     // K_PRODUCTION
            12: hokrel_fit = 7.05067;      // TAU_PRODUCTION
            13: hokrel_fit = 0.19388;      // K_SCREEN
            14: hokrel_fit = 6.64342;      // TAU_SCREEN
            15: hokrel_fit = 33.1765;      // I_CELL
            16: hokrel_fit = 0.85;         // VT_CELL
            17: hokrel_fit = 1.45447;      // ALPHA_CELL
            18: hokrel_fit = 0.962698;     // MU_CELL
            19: hokrel_fit = 0.215075;     // MU_REPLICA
            20: hokrel_fit = 31.1942;      // C_BITLINE
            21: hokrel_fit = 0.368865;     // WORDLINE_RISE
            22: hokrel_fit = 0.00135708;   // RISE_TC
            23: hokrel_fit = -0.313878;    // MU_BITLINE
            default: hokrel_fit = 0.0;
        endcase
        default: hokrel_fit = 0.0;
    endcase
endfunction
