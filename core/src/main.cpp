// bagel-geo
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "bagel/compactor.hpp"
#include "bagel/primitives.hpp"
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"
#include "bagel/writers.hpp"

namespace {

const char* usage =
    "usage: bagel-geo cell STICK --out GDS [--lef LEF] [--shapes TSV] [--root DIR]\n"
    "       bagel-geo prim tgate|mosstack|xpair|tap [--wn UM] [--wp UM] [--l UM] [--fingers N] --out GDS [--lef LEF] [--shapes TSV]\n";

std::string repo_root(const std::map<std::string, std::string>& options) {
    if (options.count("--root")) return options.at("--root");
    if (const char* env = std::getenv("BAGEL_ROOT")) return env;
    return ".";
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.size() < 2) {
        std::cerr << usage;
        return 2;
    }
    std::map<std::string, std::string> options;
    for (size_t i = 2; i < args.size(); ++i) {
        if (args[i].rfind("--", 0) != 0 || i + 1 >= args.size()) {
            std::cerr << "bagel-geo: bad argument '" << args[i] << "'\n" << usage;
            return 2;
        }
        options[args[i]] = args[i + 1];
        ++i;
    }
    if (!options.count("--out")) {
        std::cerr << "bagel-geo: --out is required\n" << usage;
        return 2;
    }

    try {
        bagel::Tech tech = bagel::Tech::load(repo_root(options));
        bagel::Stick stick;
        if (args[0] == "cell") {
            stick = bagel::parse_stick_file(args[1]);
        } else if (args[0] == "prim") {
            stick = bagel::primitive_stick(args[1], options);
        } else {
            std::cerr << usage;
            return 2;
        }

        // compact, check, write
        bagel::CellLayout cell = bagel::compact(stick, tech);
        bagel::write_gds(cell, options["--out"]);
        if (options.count("--lef")) bagel::write_lef(cell, options["--lef"]);
        if (options.count("--shapes")) bagel::write_shapes(cell, options["--shapes"]);
        std::cout << cell.name << ": " << cell.width / 1000.0 << " um wide, " << cell.width / cell.site << " sites\n";
    } catch (const std::exception& error) {
        std::cerr << "bagel-geo: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
