// Primitive generator tests
#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iterator>

#include "bagel/compactor.hpp"
#include "bagel/primitives.hpp"
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"
#include "bagel/writers.hpp"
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

std::string file_bytes(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

// Offsets where two GDS files differ, outside the records of the given type
std::vector<size_t> differences_outside(const std::string& a, const std::string& b, int record_type) {
    std::vector<size_t> found;
    if (a.size() != b.size()) return {a.size() < b.size() ? a.size() : b.size()};
    size_t at = 0;
    while (at + 4 <= a.size()) {
        size_t length = (static_cast<unsigned char>(a[at]) << 8) | static_cast<unsigned char>(a[at + 1]);
        if (length < 4) return {at};
        bool skipped = static_cast<unsigned char>(a[at + 2]) == record_type;
        for (size_t i = at; i < at + length && i < a.size(); ++i)
            if (a[i] != b[i] && !(skipped && i >= at + 4)) found.push_back(i);
        at += length;
    }
    return found;
}

bool same_layout(const CellLayout& a, const CellLayout& b) {
    if (a.width != b.width || a.height != b.height || a.site != b.site) return false;
    if (a.shapes.size() != b.shapes.size() || a.labels.size() != b.labels.size() || a.pins.size() != b.pins.size()) return false;
    for (size_t i = 0; i < a.shapes.size(); ++i) {
        const Shape &x = a.shapes[i], &y = b.shapes[i];
        if (x.layer != y.layer || x.net != y.net || x.rect.x0 != y.rect.x0 || x.rect.y0 != y.rect.y0 || x.rect.x1 != y.rect.x1 ||
            x.rect.y1 != y.rect.y1)
            return false;
    }
    for (size_t i = 0; i < a.labels.size(); ++i) {
        const Label &x = a.labels[i], &y = b.labels[i];
        if (x.layer != y.layer || x.x != y.x || x.y != y.y || x.text != y.text) return false;
    }
    for (size_t i = 0; i < a.pins.size(); ++i) {
        const Pin &x = a.pins[i], &y = b.pins[i];
        if (x.name != y.name || x.direction != y.direction || x.use != y.use || x.rects.size() != y.rects.size()) return false;
        for (size_t j = 0; j < x.rects.size(); ++j)
            if (x.rects[j].x0 != y.rects[j].x0 || x.rects[j].y0 != y.rects[j].y0 || x.rects[j].x1 != y.rects[j].x1 ||
                x.rects[j].y1 != y.rects[j].y1)
                return false;
    }
    return true;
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

    std::cout << "naming the cell, which changes nothing else\n";
    const Options tap = {{"--sites", "2"}};
    for (auto [kind, options] : {std::pair{"tgate", sizes}, std::pair{"mosstack", with(sizes, "--fingers", "2")},
                                 std::pair{"xpair", sizes}, std::pair{"tap", tap}}) {
        std::string label = std::string("prim ") + kind + " --name";
        std::string failure;
        try {
            // a name as long as the default one keeps every GDS record in place
            std::string standard = std::string("bagel_") + kind, renamed = std::string("other_") + kind;
            CellLayout plain = compact(primitive_stick(kind, options), tech);
            CellLayout named = compact(primitive_stick(kind, with(options, "--name", renamed)), tech);
            EXPECT(plain.name == standard, label + ": default name is " + plain.name);
            EXPECT(named.name == renamed, label + ": name is " + named.name);
            EXPECT(same_layout(plain, named), label + " keeps every shape, label and pin");

            std::string plain_gds = "test_primitives_plain.gds", named_gds = "test_primitives_named.gds";
            write_gds(plain, plain_gds);
            write_gds(named, named_gds);
            std::string plain_bytes = file_bytes(plain_gds), named_bytes = file_bytes(named_gds);
            std::remove(plain_gds.c_str());
            std::remove(named_gds.c_str());
            EXPECT(plain_bytes != named_bytes, label + " changes the GDS");
            EXPECT(differences_outside(plain_bytes, named_bytes, 0x06).empty(), label + " changes only STRNAME in the GDS");
        } catch (const std::exception& error) {
            failure = error.what();
        }
        EXPECT(failure.empty(), label + ": " + failure);
        std::cout << "  " << label << (failure.empty() ? " ok" : " FAILED") << "\n";
    }
    primitive_stick("tgate", with(sizes, "--name", "bagel_prim_tgate_min"), &command);
    EXPECT(command == "bagel-geo prim tgate --wn 0.5 --wp 0.8 --l 0.13 --name bagel_prim_tgate_min", "named command is '" + command + "'");
    EXPECT(primitive_stick("tap", with(tap, "--name", "t")).cell == "t", "one letter is a name");
    EXPECT(primitive_stick("tap", with(tap, "--name", "t" + std::string(31, '9'))).cell.size() == 32, "32 characters are a name");
    EXPECT_ERROR(primitive_stick("tap", with(tap, "--name", "t" + std::string(32, '9'))),
                 "prim tap: bad value for --name: 't9");
    for (const char* text : {"", "Tgate", "bagel_TGate", "1tgate", "_tgate", "tgate-1", "tgate 1", "tgate.gds", "t/g"})
        EXPECT_ERROR(primitive_stick("tgate", with(sizes, "--name", text)),
                     std::string("bad value for --name: '") + text + "' (lower-case letters, digits and underscores");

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
