#!/usr/bin/env python3
# Prints the CODE SOURCES block and the compose lines of driver.sp
T = 1e-9 * 1000 / 24
P_START = 20e-9
N_START = P_START + 13 * T
SAMPLE_CODE = 0b1000000000
P_MOVES = [0b0100000000, 0b0110000000, 0b0111000000, 0b0111100000, 0b0111010000,
           0b0111001000, 0b0111001100, 0b0111001110, 0b0111001111]
N_SAMPLE_CODE = SAMPLE_CODE ^ 0x3FF
N_MOVES = [move ^ 0x3FF for move in P_MOVES]


def ns(seconds):
    return ("%.3f" % (seconds * 1e9)).rstrip("0").rstrip(".") + "n"


def main():
    moves = [(P_START + (k + 3) * T, code) for k, code in enumerate(P_MOVES)]
    moves += [(N_START + (k + 3) * T, code) for k, code in enumerate(N_MOVES)]
    events = moves[:len(P_MOVES)] + [(P_START + 12 * T, SAMPLE_CODE), (N_START, N_SAMPLE_CODE)]
    events += moves[len(P_MOVES):] + [(N_START + 12 * T, N_SAMPLE_CODE)]

    for bit in range(9, -1, -1):
        def level(code):
            return "{vdd}" if (code >> bit) & 1 else "0"
        code = SAMPLE_CODE
        points = ["0 " + level(code)]
        for time, new in events:
            if ((new ^ code) >> bit) & 1:
                points.append(ns(time) + " " + level(code))
                points.append(ns(time + 1e-9) + " " + level(new))
            code = new
        print(f"VA{bit} A{bit}S 0 pwl({' '.join(points)})")
        print(f"RA{bit} A{bit}S A{bit} 50")
        print(f"XI{bit} D{bit} A{bit} VDD 0 sg13g2_inv_1")

    print("compose edges values " + " ".join("%.4e" % time for time, _ in moves))
    print("compose codes values " + " ".join(str(code) for _, code in moves))


if __name__ == "__main__":
    main()
