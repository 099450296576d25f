// Primitive generator tests
#include <algorithm>

#include "bagel/compactor.hpp"
#include "bagel/primitives.hpp"
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"
#include "check.hpp"

using namespace bagel;

namespace {
using Options = std::map<std::string, std::string>;

const Options sizes = {{"--wn", "0.5"}, {"--wp", "0.8"}};

Options with(Options options, const std::string& key, const std::string& value) {
    options[key] = value;
    return options;
}

Options without(Options options, const std::string& key) {
    options.erase(key);
    return options;
}

bool has_pin(const CellLayout& cell, const std::string& name) {
    return std::any_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& pin) { return pin.name == name && !pin.rects.empty(); });
}
}  // namespace

int main() {
    Tech tech = Tech::load(".");

    std::cout << "compacting mosstack at 1 to 8 fingers\n";
    for (int fingers = 1; fingers <= 8; ++fingers) {
        std::string label = "mosstack --fingers " + std::to_string(fingers);
        std::string failure;
        try {
            CellLayout cell = compact(primitive_stick("mosstack", with(sizes, "--fingers", std::to_string(fingers))), tech);
            auto problems = check_layout(cell, tech);
            EXPECT(problems.empty(), label + " passes the layout check");
            EXPECT(has_pin(cell, "A") && has_pin(cell, "Y"), label + " has pins A and Y");
        } catch (const std::exception& error) {
            failure = error.what();
        }
        EXPECT(failure.empty(), label + ": " + failure);
        std::cout << "  " << label << (failure.empty() ? " ok" : " FAILED") << "\n";
    }

    std::cout << "compacting the other primitives\n";
    for (auto [kind, options] : {std::pair{"tgate", sizes}, std::pair{"xpair", sizes}, std::pair{"tap", Options{{"--sites", "2"}}}}) {
        std::string failure;
        try {
            compact(primitive_stick(kind, options), tech);
        } catch (const std::exception& error) {
            failure = error.what();
        }
        EXPECT(failure.empty(), std::string(kind) + ": " + failure);
    }

    std::cout << "naming the full command, with the default length\n";
    std::string command;
    primitive_stick("tgate", sizes, &command);
    EXPECT(command == "bagel-geo prim tgate --wn 0.5 --wp 0.8 --l 0.13", "tgate command is '" + command + "'");
    primitive_stick("mosstack", with(with(sizes, "--fingers", "3"), "--l", "0.15"), &command);
    EXPECT(command == "bagel-geo prim mosstack --wn 0.5 --wp 0.8 --fingers 3 --l 0.15", "mosstack command is '" + command + "'");
    primitive_stick("tap", {{"--sites", "4"}}, &command);
    EXPECT(command == "bagel-geo prim tap --sites 4", "tap command is '" + command + "'");

    std::cout << "rejecting options that do not apply or are missing\n";
    EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--fingers", "3")),
                 "prim tgate: option --fingers does not apply (tgate takes --wn, --wp and --l");
    EXPECT_ERROR(primitive_stick("tap", {{"--sites", "2"}, {"--wn", "0.5"}}), "option --wn does not apply (tap takes --sites");
    EXPECT_ERROR(primitive_stick("xpair", with(sizes, "--sites", "2")), "option --sites does not apply");
    EXPECT_ERROR(primitive_stick("mosstack", with(sizes, "--width", "2")), "option --width does not apply");
    EXPECT_ERROR(primitive_stick("tgate", without(sizes, "--wp")), "prim tgate: --wp is required (tgate needs --wn and --wp)");
    EXPECT_ERROR(primitive_stick("xpair", without(sizes, "--wn")), "--wn is required");
    EXPECT_ERROR(primitive_stick("mosstack", sizes), "--fingers is required (mosstack needs --wn, --wp and --fingers)");
    EXPECT_ERROR(primitive_stick("tap", {}), "--sites is required");
    EXPECT_ERROR(primitive_stick("nmos", sizes), "unknown primitive 'nmos' (tgate, mosstack, xpair, tap)");

    std::cout << "rejecting counts that do not parse or are out of range\n";
    Options stack = with(sizes, "--fingers", "2");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "abc")), "bad value for --fingers: 'abc' (a whole number from 1 to 16)");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "3x")), "bad value for --fingers: '3x'");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "+3")), "bad value for --fingers");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "")), "bad value for --fingers");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "0")), "--fingers 0 is out of range (a whole number from 1 to 16)");
    EXPECT_ERROR(primitive_stick("mosstack", with(stack, "--fingers", "17")), "--fingers 17 is out of range");
    EXPECT(primitive_stick("mosstack", with(stack, "--fingers", "16")).columns.size() == 33, "16 fingers are 33 columns");
    EXPECT_ERROR(primitive_stick("tap", {{"--sites", "2x"}}), "bad value for --sites: '2x' (a whole number from 2 to 64)");
    EXPECT_ERROR(primitive_stick("tap", {{"--sites", "1"}}), "--sites 1 is out of range");
    EXPECT_ERROR(primitive_stick("tap", {{"--sites", "65"}}), "--sites 65 is out of range");
    EXPECT(primitive_stick("tap", {{"--sites", "64"}}).sites == 64, "64 sites");

    std::cout << "rejecting lengths that do not parse, are not positive or are off the grid\n";
    EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--wn", "-0.5")), "prim tgate: bad value for --wn: '-0.5' (a positive length in um");
    EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--wp", "0")), "bad value for --wp: '0'");
    EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--l", "0.132")), "prim tgate: --l is off the 5 nm grid: 0.132");
    EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--wn", "0.5um")), "bad value for --wn: '0.5um'");

    std::cout << "reading lengths strictly\n";
    EXPECT(parse_micrometres("w", "0.5") == 500, "0.5 um");
    EXPECT(parse_micrometres("w", "0.005") == 5, "least length, 5 nm");
    EXPECT(parse_micrometres("w", "999.995") == 999995, "largest length");
    EXPECT(parse_micrometres("w", "0.5000") == 500, "trailing zeros");
    EXPECT(parse_micrometres("w", "007") == 7000, "leading zeros");
    EXPECT(parse_micrometres("w", ".4") == 400, "no whole part");
    EXPECT_ERROR(parse_micrometres("w", "1000"), "bad value for w: '1000'");
    EXPECT_ERROR(parse_micrometres("w", "0.0049"), "w is off the 5 nm grid");
    EXPECT_ERROR(parse_micrometres("w", "0.0001"), "w is off the 5 nm grid");
    EXPECT_ERROR(parse_micrometres("w", "0.50001"), "w is off the 5 nm grid");
    EXPECT_ERROR(parse_micrometres("w", "0.000"), "bad value for w");
    for (const char* text : {"", ".", "1e-1", " 0.5", "0.5 ", "0..5", "nan", "inf", "0x1", "1,5"})
        EXPECT_ERROR(parse_micrometres("w", text), "bad value for w");

    return finish("test_primitives");
}
