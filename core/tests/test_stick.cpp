// Stick reader tests
#include "bagel/stick.hpp"
#include "bagel/tech.hpp"
#include "check.hpp"

using namespace bagel;

namespace {
const std::string good =
    "cell probe\n"
    "diff a net=A\n"
    "gate g p=GN n=G wp=0.5 wn=0.4 l=0.13\n"
    "diff z net=Z\n"
    "strap a\nstrap z\n"
    "wire top GN m1 g.p span=a..z\n"
    "wire bottom G m1 g.n span=a..z\n"
    "wire channel A m1 a span=a..g pin\n"
    "pin A input\n";

std::string with(const std::string& from, const std::string& to) {
    std::string text = good;
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test text has no " + from);
    return text.replace(at, from.size(), to);
}
}  // namespace

int main() {
    std::cout << "reading a good stick\n";
    Stick stick = parse_stick_text(good, "probe.stick");
    EXPECT(stick.columns.size() == 3, "three columns");
    EXPECT(stick.columns[1].wp == 500 && stick.columns[1].wn == 400 && stick.columns[1].lp == 130, "gate sizes in nm");
    EXPECT(stick.wires.size() == 3 && stick.wires[2].pin, "pin wire");

    std::cout << "rejecting garbled sticks with file and line\n";
    EXPECT_ERROR(parse_stick_text(with("diff z", "dif z"), "probe.stick"), "probe.stick:4: unknown keyword 'dif'");
    EXPECT_ERROR(parse_stick_text(with("wp=0.5", "wp=0.502"), "probe.stick"), "probe.stick:3: wp is off the 5 nm grid");
    EXPECT_ERROR(parse_stick_text(with("wp=0.5", "wp=half"), "probe.stick"), "probe.stick:3: bad value for wp");
    EXPECT_ERROR(parse_stick_text(with("g.p span", "q.p span"), "probe.stick"), "probe.stick:7: unknown column 'q'");
    EXPECT_ERROR(parse_stick_text(with("wire top GN", "wire top G"), "probe.stick"), "is on net GN, not G");

    std::cout << "Metal2 over the rows lands on one side of diff columns\n";
    const std::string over = "cell over\ndiff a p=P n=N\ngate g net=G wp=0.4 wn=0.3 l=0.13\ndiff b p=P n=N\n"
                             "gate h net=H wp=0.4 wn=0.3 l=0.13\ndiff c net=Q\n";
    EXPECT(parse_stick_text(over + "wire over P m2 a.p b.p\nwire over N m2 a.n b.n\n", "over.stick").wires.size() == 2,
           "one row's side of two columns");
    EXPECT_ERROR(parse_stick_text(over + "wire over Q m2 c c\n", "over.stick"), "lands on one side of a diff column");
    EXPECT_ERROR(parse_stick_text(over + "wire over G m2 g.p g.n\n", "over.stick"), "lands on one side of a diff column");
    EXPECT_ERROR(parse_stick_text(over + "wire over Q m2 c.p c.n c.p\n", "over.stick"), "or the two sides of one column");
    EXPECT_ERROR(parse_stick_text(over + "wire over P m2 a.p b.n\n", "over.stick"), "is on net N, not P");
    EXPECT_ERROR(parse_stick_text(over + "wire over P m1 a.p b.p\n", "over.stick"), "only Metal2 does");
    EXPECT_ERROR(parse_stick_text(over + "wire channel P m2 a.p b.p\n", "over.stick"), "only Metal2 does");
    EXPECT_ERROR(parse_stick_text(over + "wire over P m2 a.p\n", "over.stick"), "a wire with one terminal needs span=");
    EXPECT_ERROR(parse_stick_text(with("strap z\n", "strap g\n"), "probe.stick"), "a strap joins a diff column");
    EXPECT_ERROR(parse_stick_text(with("diff z net=Z\n", "diff z net=Z\ngate h net=Z wp=0.5 wn=0.4 l=0.13\n"), "probe.stick"),
                 "the last chain must end with a diff column");
    EXPECT_ERROR(parse_stick_text(with("pin A input", "pin A sideways"), "probe.stick"), "pin direction");
    EXPECT_ERROR(parse_stick_text(with("wire channel A m1 a span=a..g pin\n", ""), "probe.stick"), "pin A has no wire marked pin");
    EXPECT_ERROR(parse_stick_text("", "empty.stick"), "empty.stick: no 'cell' line");

    std::cout << "rejecting a missing stick file\n";
    EXPECT_ERROR(parse_stick_file("cells/no_such_cell/no_such_cell.stick"), "cannot open stick file");

    std::cout << "rejecting a kit that is not there\n";
    EXPECT_ERROR(Tech::load("/nonexistent/nokit"), "nokit/core/rules/sg13g2.rules: cannot open rule table");
    EXPECT_ERROR(RuleTable::load("core/template/sg13g2_row.tsv"), "expected 'rule value_um layers kind'");

    return finish("test_stick");
}
