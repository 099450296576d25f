// Primitive generators
#include "bagel/primitives.hpp"

#include <sstream>

#include "bagel/tech.hpp"

namespace bagel {

namespace {
struct Kind {
    std::string name;
    std::vector<std::string> required;
    std::vector<std::string> optional;
};

const std::vector<Kind> kinds = {
    {"tgate", {"--wn", "--wp"}, {"--l"}},
    {"mosstack", {"--wn", "--wp", "--fingers"}, {"--l"}},
    {"xpair", {"--wn", "--wp"}, {"--l"}},
    {"tap", {"--sites"}, {}},
};

const Kind& kind_named(const std::string& name) {
    for (auto& kind : kinds)
        if (kind.name == name) return kind;
    throw Error("unknown primitive '" + name + "' (tgate, mosstack, xpair, tap)");
}

std::string listed(const std::vector<std::string>& words) {
    std::string text;
    for (size_t i = 0; i < words.size(); ++i) text += (i ? i + 1 == words.size() ? " and " : ", " : "") + words[i];
    return text;
}

int count(const std::string& where, const std::string& key, const std::string& text, int least, int most) {
    std::string allowed = " (a whole number from " + std::to_string(least) + " to " + std::to_string(most) + ")";
    if (text.empty() || text.size() > 3 || text.find_first_not_of("0123456789") != std::string::npos)
        throw Error(where + ": bad value for " + key + ": '" + text + "'" + allowed);
    int value = std::stoi(text);
    if (value < least || value > most) throw Error(where + ": " + key + " " + text + " is out of range" + allowed);
    return value;
}

// GDSII structure names are at most 32 characters
std::string cell_name(const std::string& where, const std::string& text) {
    std::string allowed = " (lower-case letters, digits and underscores, starting with a letter, at most 32 characters)";
    if (text.empty() || text.size() > 32 || text[0] < 'a' || text[0] > 'z' ||
        text.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
        throw Error(where + ": bad value for --name: '" + text + "'" + allowed);
    return text;
}
}  // namespace

std::vector<std::string> primitive_options(const std::string& kind) {
    const Kind& found = kind_named(kind);
    std::vector<std::string> options = found.required;
    options.insert(options.end(), found.optional.begin(), found.optional.end());
    return options;
}

Stick primitive_stick(const std::string& kind_name, const std::map<std::string, std::string>& given, std::string* command) {
    const Kind& kind = kind_named(kind_name);
    std::string where = "prim " + kind.name;
    std::vector<std::string> allowed = primitive_options(kind.name);

    // check the options against the primitive's own
    for (auto& [key, value] : given) {
        bool known = key == "--name";
        for (auto& option : allowed) known = known || option == key;
        if (!known)
            throw Error(where + ": option " + key + " does not apply (" + kind.name + " takes " + listed(allowed) +
                        " besides --name, --out, --lef, --shapes and --root)");
    }
    for (auto& key : kind.required)
        if (!given.count(key)) throw Error(where + ": " + key + " is required (" + kind.name + " needs " + listed(kind.required) + ")");

    // read every value before any is used, defaulting --l to the least gate length
    std::map<std::string, std::string> options = given;
    for (auto& key : kind.optional)
        if (key == "--l" && !options.count(key)) options[key] = "0.13";
    for (auto& key : {"--wn", "--wp", "--l"}) {
        if (!options.count(key)) continue;
        try {
            parse_micrometres(key, options.at(key));
        } catch (const Error& error) {
            throw Error(where + ": " + error.what());
        }
    }
    int fingers = options.count("--fingers") ? count(where, "--fingers", options.at("--fingers"), 1, 16) : 0;
    int sites = options.count("--sites") ? count(where, "--sites", options.at("--sites"), 2, 64) : 0;
    std::string cell = options.count("--name") ? cell_name(where, options.at("--name")) : "bagel_" + kind.name;
    if (command) {
        *command = "bagel-geo " + where;
        for (auto& key : allowed) *command += " " + key + " " + options.at(key);
        if (options.count("--name")) *command += " --name " + cell;
    }

    std::string sizes;
    if (options.count("--wn")) sizes = " wn=" + options.at("--wn") + " wp=" + options.at("--wp") + " l=" + options.at("--l");
    std::ostringstream text;
    if (kind.name == "tgate") {
        // both gates contacted outside the rows, so nothing crosses the straps
        text << "cell " << cell << "\n"
             << "diff a net=A\ngate g p=GN n=G" << sizes << "\ndiff z net=Z\n"
             << "strap a\nstrap z\n"
             << "wire top GN m1 g.p span=a..z\nwire bottom G m1 g.n span=a..z\n"
             << "wire channel A m1 a span=a..g pin\nwire channel Z m1 z span=g..z pin\n"
             << "pin A input\npin Z output\n";
    } else if (kind.name == "mosstack") {
        // fingers alternate supply and output diffusions, so every odd one is Y
        text << "cell " << cell << "\n";
        auto diff = [&](int i) {
            text << "diff d" << i << " p=" << (i % 2 ? "Y" : "VDD") << " n=" << (i % 2 ? "Y" : "VSS") << "\n";
        };
        for (int i = 0; i < fingers; ++i) {
            diff(i);
            text << "gate g" << i << " net=A" << sizes << "\n";
        }
        diff(fingers);
        for (int i = 0; i <= fingers; i += 2) text << "rail d" << i << ".p\nrail d" << i << ".n\n";
        for (int i = 1; i <= fingers; i += 2) text << "strap d" << i << "\n";

        // join the gates in poly under the output straps
        if (fingers > 1) {
            text << "wire channel A poly";
            for (int i = 0; i < fingers; ++i) text << " g" << i;
            text << "\n";
        }
        text << "wire channel A m1 g0 span=d0..g0 pin\npin A input\n";

        // join the outputs, giving a lone one a span long enough for its pin
        text << "wire channel Y m1";
        for (int i = 1; i <= fingers; i += 2) text << " d" << i;
        if (fingers == 1) text << " span=g0..d1";
        if (fingers == 2) text << " span=d1..d2";
        text << " pin\npin Y output\n";
    } else if (kind.name == "xpair") {
        // cross-coupled pass pair: H = A ^ B on the PMOS side, HN on the NMOS side
        text << "cell " << cell << "\n"
             << "diff d0 net=B\ngate g1 net=A" << sizes << "\ndiff d2 p=H n=HN\ngate g3 net=B" << sizes << "\ndiff d4 net=A\n"
             << "strap d0\nstrap d4\n"
             << "wire top H m1 d2.p span=g1..g3\nwire bottom HN m1 d2.n span=g1..g3\n"
             << "wire channel A m1 g1 d4 pin\nwire channel B m1 d0 g3 pin\n"
             << "pin A input\npin B input\n";
    } else {
        // one site leaves the tap's pSD strip under the pSD.k area when it stands alone
        text << "cell " << cell << "\nsites " << sites << "\n";
    }
    return parse_stick_text(text.str(), where);
}

}  // namespace bagel
