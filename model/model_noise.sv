// Seeded unit Gaussian draws, one stream a block

`timescale 1ns / 1ps

package model_noise;

    localparam int INT1 = 0;
    localparam int COMPARATOR = 1;
    localparam int STREAMS = 2;

    longint unsigned state [STREAMS];

    function automatic longint unsigned splitmix(longint unsigned x);
        x = x + 64'h9e3779b97f4a7c15;
        x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
        x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
        return x ^ (x >> 31);
    endfunction

    // splitmix never maps two streams of one seed onto the same or a zero state
    function automatic void seed(longint unsigned value);
        for (int stream = 0; stream < STREAMS; stream++) begin
            state[stream] = splitmix(value * STREAMS + longint'(stream));
            if (state[stream] == 0)
                state[stream] = 64'h2545f4914f6cdd1d;
        end
    endfunction

    // xorshift64*, uniform on (0, 1]
    function automatic real uniform(int stream);
        longint unsigned x = state[stream];
        x ^= x >> 12;
        x ^= x << 25;
        x ^= x >> 27;
        state[stream] = x;
        x = x * 64'h2545f4914f6cdd1d;
        return (real'(x >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller, one draw a call
    function automatic real gauss(int stream);
        real radius = $sqrt(-2.0 * $ln(uniform(stream)));
        return radius * $cos(6.283185307179586 * uniform(stream));
    endfunction

endpackage
