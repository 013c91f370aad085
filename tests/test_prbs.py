"""PRBS7 and PRBS31 against their first bits, worked from the polynomials."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.patterns import PatternStream, prbs31_stream
from rxlane.prbs import prbs, prbs7, prbs31

ROOT = Path(__file__).resolve().parents[1]

# x^7 + x^6 + 1 from the all-ones state: seven ones, then each bit is the xor of the bits
# seven and six places before it, s[n + 7] = s[n] ^ s[n + 1], over the whole period of 127
PRBS7_BITS = (
    "11111110 00000100 00011000 01010001 11100100 01011001 11010100 11111010 "
    "00011100 01001001 10110101 10111101 10001101 00101110 11100110 0101010"
)

# x^31 + x^28 + 1 from the all-ones state: 31 ones, then s[n + 31] = s[n] ^ s[n + 3], so 28 zeros
# up to bit 58, ones at 59 to 61 where the lag reaches the first zeros, and so on
PRBS31_BITS = (
    "11111111 11111111 11111111 11111110 00000000 00000000 00000000 00011100 "
    "00000000 00000000 00000001 11111000 00000000 00000000 00011100 01110000 "
    "00000000 00000001 11111111 11100000 00000000 00011100 00000001 11000000"
)


def typed(text):
    return np.array([int(bit) for bit in text.replace(" ", "")], dtype=np.uint8)


def test_typed_bits_obey_their_recurrences():
    short, long = typed(PRBS7_BITS), typed(PRBS31_BITS)
    assert short.size == 127 and long.size == 192
    assert np.array_equal(short[7:], short[:-7] ^ short[1:-6])
    assert np.array_equal(long[31:], long[:-31] ^ long[3:-28])


def test_prbs7_generator_gives_the_worked_bits_period_after_period():
    assert np.array_equal(prbs7(3 * 127), np.tile(typed(PRBS7_BITS), 3))


def test_prbs31_generator_gives_the_worked_bits():
    assert np.array_equal(prbs31(192), typed(PRBS31_BITS))


def test_word_source_patterns_give_the_worked_bits():
    stream = PatternStream("prbs7")
    assert np.array_equal(stream.symbols(0, 253), 2 * np.tile(typed(PRBS7_BITS), 2).astype(np.int8) - 1)
    stream = PatternStream("prbs31")
    assert np.array_equal(stream.symbols(0, 191), 2 * typed(PRBS31_BITS).astype(np.int8) - 1)
    assert np.array_equal(next(prbs31_stream())[:192], typed(PRBS31_BITS))


def test_another_polynomial_of_the_same_length_gives_other_bits():
    # x^7 + x + 1 and x^31 + x^3 + 1, the reciprocals, are maximal-length too
    assert not np.array_equal(prbs(7, 1, 127), typed(PRBS7_BITS))
    assert not np.array_equal(prbs(31, 3, 192), typed(PRBS31_BITS))


GENERATOR_BENCH = """
module bench #(parameter LONG = 0);
    logic clock = 0, reset_n = 1;
    logic [79:0] word;
    prbs_generator generator (.clock(clock), .reset_n(reset_n), .enable(1'b1), .prbs31(LONG[0]),
                              .insert_error(1'b0), .word(word));
    initial begin
        #1 reset_n = 0;
        #4 reset_n = 1;
        repeat (2) begin
            #5 clock = 1;
            #1 for (int n = 0; n < 80; n++) $write("%0d", word[n]);
            $write("\\n");
            #4 clock = 0;
        end
        $finish;
    end
endmodule
"""


CHECKER_BENCH = """
module bench #(parameter LONG = 0);
    logic clock = 0, reset_n = 1;
    logic [79:0] word = '0;
    logic [79:0] words [4] = '{WORDS};
    logic [15:0] errors;
    prbs_checker counter (.clock(clock), .reset_n(reset_n), .prbs31(LONG[0]), .clear(1'b0), .word(word),
                         .errors(errors));
    initial begin
        #1 reset_n = 0;
        #4 reset_n = 1;
        for (int k = 0; k < 4; k++) begin
            word = words[k];
            #5 clock = 1;
            #5 clock = 0;
        end
        $display("errors %0d", errors);
        $finish;
    end
endmodule
"""


def simulate(folder, bench, modules, long):
    """Output of a bench around modules of the logic, in Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    (folder / "bench.sv").write_text(bench)
    binary = folder / "bench.vvp"
    sources = [str(folder / "bench.sv")] + [str(ROOT / "rtl" / f"{module}.sv") for module in modules]
    subprocess.run(["iverilog", "-g2012", "-P", f"bench.LONG={int(long)}", "-o", str(binary), *sources], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout


def generator_words(folder, long):
    output = simulate(folder, GENERATOR_BENCH, ["prbs_generator"], long)
    words = [line for line in output.splitlines() if len(line) == 80]
    assert len(words) == 2 and all(set(word) <= {"0", "1"} for word in words), output
    return typed(" ".join(words))


def checker_errors(folder, long, bits):
    """Errors the checker counts over the first two of four 80-bit words, earliest bit first."""
    literals = ", ".join("80'b" + "".join(map(str, bits[80 * k:80 * k + 80][::-1])) for k in range(4))
    output = simulate(folder, CHECKER_BENCH.replace("{WORDS}", "{" + literals + "}"), ["prbs_checker", "ones_count"], long)
    counts = [line.split()[1] for line in output.splitlines() if line.startswith("errors ")]
    assert len(counts) == 1 and counts[0].isdigit(), output
    return int(counts[0])


def test_logic_generator_continues_the_worked_bits_from_its_all_ones_history(tmp_path):
    # The reset history of 31 ones stands for the seed, so the first word is bit 7 on of PRBS7
    # and bit 31 on of PRBS31.
    assert np.array_equal(generator_words(tmp_path, False), np.tile(typed(PRBS7_BITS), 2)[7:167])
    assert np.array_equal(generator_words(tmp_path, True), typed(PRBS31_BITS)[31:191])


def test_logic_checker_passes_the_worked_bits_and_counts_a_flip_three_times(tmp_path):
    # four words of each pattern from where its seed leaves off; only the first two are counted
    short = np.tile(typed(PRBS7_BITS), 3)[7:327]
    long = np.concatenate([typed(PRBS31_BITS)[31:191], short[:160]])
    assert checker_errors(tmp_path, False, short) == 0
    assert checker_errors(tmp_path, True, long) == 0

    # a flipped bit is wrong itself and in the two later bits that it predicts, 6 and 7 on in PRBS7
    short[90] ^= 1
    assert checker_errors(tmp_path, False, short) == 3
