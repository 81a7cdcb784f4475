#pragma once

#include "../common/wave.hpp"

#include <string>
#include <vector>

namespace tayra {

// one transient segment of a longer record: its time axis is moved by shift,
// and it supplies the joined record from its joint onwards
struct Segment {
    Waves waves;
    double shift = 0;
    double joint = 0;
};

// the time nearest to around at which the quiet vector lies midway between two of
// its crossings through level, so that no edge of it is cut by the joint
double quiet_time(const Waves &waves, const std::string &quiet, double level, double around, double shift);

// rows of each segment from its joint (on the shifted axis) to the next segment's joint
std::string join(const std::vector<Segment> &segments);

}
