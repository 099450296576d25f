// bagel-geo
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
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
    "       bagel-geo prim tgate|xpair --wn UM --wp UM [--l UM] [--name NAME] --out GDS [--lef LEF] [--shapes TSV] [--root DIR]\n"
    "       bagel-geo prim mosstack --wn UM --wp UM [--l UM] --fingers N [--name NAME] --out GDS [--lef LEF] [--shapes TSV] [--root DIR]\n"
    "       bagel-geo prim tap --sites N [--name NAME] --out GDS [--lef LEF] [--shapes TSV] [--root DIR]\n"
    "Widths and lengths are in um on the 5 nm grid, below 1000 um. --l defaults to 0.13, the least gate length.\n"
    "--fingers is 1 to 16 and --sites is 2 to 64.\n"
    "--name sets the cell name (default bagel_KIND): lower-case letters, digits and underscores, starting with a letter,\n"
    "at most 32 characters.\n";

const std::set<std::string> output_options = {"--out", "--lef", "--shapes", "--root"};

std::string repo_root(const std::map<std::string, std::string>& options) {
    if (options.count("--root")) return options.at("--root");
    if (const char* env = std::getenv("BAGEL_ROOT")) return env;
    return ".";
}

// Stick path for a file header: relative to the repository root, never a machine path
std::string shown_path(const std::string& path, const std::string& root) {
    namespace fs = std::filesystem;
    std::error_code error;
    fs::path file = fs::weakly_canonical(fs::absolute(path), error);
    fs::path top = fs::weakly_canonical(fs::absolute(root), error);
    if (!error) {
        fs::path relative = file.lexically_relative(top);
        if (!relative.empty() && *relative.begin() != "..") return relative.generic_string();
    }
    return fs::path(path).is_absolute() ? fs::path(path).filename().string() : path;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    for (auto& arg : args)
        if (arg == "--help" || arg == "-h") {
            std::cout << usage;
            return 0;
        }
    if (args.size() < 2 || (args[0] != "cell" && args[0] != "prim")) {
        std::cerr << usage;
        return 2;
    }

    // split the options into output ones and the primitive's own
    std::map<std::string, std::string> options, own;
    for (size_t i = 2; i < args.size(); ++i) {
        if (args[i].rfind("--", 0) != 0 || i + 1 >= args.size()) {
            std::cerr << "bagel-geo: bad argument '" << args[i] << "'\n" << usage;
            return 2;
        }
        if (options.count(args[i]) || own.count(args[i])) {
            std::cerr << "bagel-geo: option " << args[i] << " is given twice\n";
            return 2;
        }
        (output_options.count(args[i]) ? options : own)[args[i]] = args[i + 1];
        ++i;
    }
    if (args[0] == "cell" && !own.empty()) {
        std::cerr << "bagel-geo: cell: option " << own.begin()->first
                  << " does not apply (cell takes --out, --lef, --shapes and --root)\n";
        return 2;
    }
    if (!options.count("--out")) {
        std::cerr << "bagel-geo: --out is required\n" << usage;
        return 2;
    }

    try {
        bagel::Stick stick;
        std::string command;
        if (args[0] == "cell") {
            stick = bagel::parse_stick_file(args[1]);
            command = "bagel-geo cell " + shown_path(args[1], repo_root(options));
        } else {
            // a request that the primitive cannot take is a usage error, like a bad argument
            try {
                stick = bagel::primitive_stick(args[1], own, &command);
            } catch (const bagel::Error& error) {
                std::cerr << "bagel-geo: " << error.what() << "\n";
                return 2;
            }
        }
        bagel::Tech tech = bagel::Tech::load(repo_root(options));

        // compact, check, write
        bagel::CellLayout cell = bagel::compact(stick, tech);
        bagel::write_gds(cell, options["--out"]);
        if (options.count("--lef")) bagel::write_lef(cell, options["--lef"], command);
        if (options.count("--shapes")) bagel::write_shapes(cell, options["--shapes"]);
        std::cout << cell.name << ": " << cell.width / 1000.0 << " um wide, " << cell.width / cell.site << " sites\n";
    } catch (const std::exception& error) {
        std::cerr << "bagel-geo: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
