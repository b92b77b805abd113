#include "norvane_rx.cpp"

#include <iostream>

// Reads "kp ki start_code" and then one "late early" pair a line, and prints
// the code after every update.
int main() {
    int kp, ki, start;
    if (!(std::cin >> kp >> ki >> start))
        return 1;
    clamp_gains(kp, ki);
    LoopFilter loop;
    loop.setup(kp, ki);
    loop.load(start);
    int late, early;
    while (std::cin >> late >> early) {
        loop.update(late, early);
        std::cout << loop.code() << '\n';
    }
    return 0;
}
