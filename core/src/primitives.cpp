// Primitive generators
#include "bagel/primitives.hpp"

#include <sstream>

#include "bagel/tech.hpp"

namespace bagel {

namespace {
std::string option(const std::map<std::string, std::string>& options, const std::string& key, const std::string& fallback) {
    auto found = options.find(key);
    return found == options.end() ? fallback : found->second;
}
}  // namespace

Stick primitive_stick(const std::string& kind, const std::map<std::string, std::string>& options) {
    std::string wn = option(options, "--wn", "0.5"), wp = option(options, "--wp", "0.8"), l = option(options, "--l", "0.13");
    std::string sizes = " wn=" + wn + " wp=" + wp + " l=" + l;
    std::ostringstream text;

    if (kind == "tgate") {
        // both gates contacted outside the rows, so nothing crosses the straps
        text << "cell bagel_tgate\n"
             << "diff a net=A\ngate g p=GN n=G" << sizes << "\ndiff z net=Z\n"
             << "strap a\nstrap z\n"
             << "wire top GN m1 g.p span=a..z\nwire bottom G m1 g.n span=a..z\n"
             << "wire channel A m1 a span=a..g pin\nwire channel Z m1 z span=g..z pin\n"
             << "pin A input\npin Z output\n";
    } else if (kind == "mosstack") {
        int fingers = std::stoi(option(options, "--fingers", "2"));
        if (fingers < 1 || fingers > 16) throw Error("mosstack: --fingers must be 1 to 16");
        text << "cell bagel_mosstack\n";
        for (int i = 0; i < fingers; ++i) {
            text << "diff d" << i << " p=" << (i % 2 ? "Y" : "VDD") << " n=" << (i % 2 ? "Y" : "VSS") << "\n";
            text << "gate g" << i << " net=A" << sizes << "\n";
        }
        text << "diff d" << fingers << " p=" << (fingers % 2 ? "Y" : "VDD") << " n=" << (fingers % 2 ? "Y" : "VSS") << "\n";
        for (int i = 0; i <= fingers; i += 2) text << "rail d" << i << ".p\nrail d" << i << ".n\n";
        for (int i = 1; i <= fingers; i += 2) text << "strap d" << i << "\n";
        // gates joined in poly under the output straps
        text << "wire channel A poly";
        for (int i = 0; i < fingers; ++i) text << " g" << i;
        text << "\nwire channel A m1 g0 span=d0..g0 pin\npin A input\n";
        text << "wire channel Y m1 d1 span=d1..d" << (fingers > 1 ? 2 : 1) << " pin\n";
        text << "pin Y output\n";
    } else if (kind == "xpair") {
        // cross-coupled pass pair: H = A ^ B on the PMOS side, HN on the NMOS side
        text << "cell bagel_xpair\n"
             << "diff d0 net=B\ngate g1 net=A" << sizes << "\ndiff d2 p=H n=HN\ngate g3 net=B" << sizes << "\ndiff d4 net=A\n"
             << "strap d0\nstrap d4\n"
             << "wire top H m1 d2.p span=g1..g3\nwire bottom HN m1 d2.n span=g1..g3\n"
             << "wire channel A m1 g1 d4 pin\nwire channel B m1 d0 g3 pin\n"
             << "pin A input\npin B input\n";
    } else if (kind == "tap") {
        // one site leaves the tap's pSD strip under the pSD.k area when it stands alone
        int sites = std::stoi(option(options, "--sites", "2"));
        if (sites < 2 || sites > 64) throw Error("tap: --sites must be 2 to 64");
        text << "cell bagel_tap\nsites " << sites << "\n";
    } else {
        throw Error("unknown primitive '" + kind + "' (tgate, mosstack, xpair, tap)");
    }
    return parse_stick_text(text.str(), "prim " + kind);
}

}  // namespace bagel
