#include "../../tools/common/wave.hpp"
#include "check.hpp"

using tayra::Waves;
using tayra::WaveError;

TEST(reads_header_and_rows)
{
    auto waves = Waves::parse(" time v(a) i(vdd)\n 0 1 -2e-3\n 1e-9 2 -4e-3\n", "text");
    check::that(waves.names().size() == 3, "three columns");
    check::near(waves.at("v(a)", 0.5e-9), 1.5, 1e-12, "midpoint");
    check::near(waves.at("i(vdd)", 2e-9), -4e-3, 1e-15, "clamped at the end");
}

TEST(rejects_garbled_input)
{
    check::throws<WaveError>([] { Waves::parse("", "empty"); }, "empty file");
    check::throws<WaveError>([] { Waves::parse(" v(a) time\n 0 1\n 1 2\n", "t"); }, "no time first");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 0 1\n 1 nan\n", "t"); }, "nan");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 0 1\n 1\n", "t"); }, "short row");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 0 1\n 1 2 3\n", "t"); }, "long row");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 1 1\n 0 2\n", "t"); }, "time backwards");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 0 1x\n 1 2\n", "t"); }, "trailing junk");
    check::throws<WaveError>([] { Waves::read("tests/cases/no_such_file.dat"); }, "missing file");
    check::throws<WaveError>([] { Waves::parse(" time v(a)\n 0 1\n 1 2\n", "t").column("v(b)"); }, "missing vector");
}

int main() { return check::run_all(); }
