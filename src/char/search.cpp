#include "char/search.hpp"

#include "util/error.hpp"
#include "util/format.hpp"

#include <cmath>

namespace aslew::chr {

Search::Search(double lowest, double highest, double resolution) : low_(lowest), high_(highest), resolution_(resolution) {
    if (!std::isfinite(lowest) || !std::isfinite(highest) || !(lowest < highest)) {
        throw Error("", 0, "a search window needs a lower bound below its upper bound, not " + significant(lowest, 6) +
                               " and " + significant(highest, 6));
    }
    if (!(resolution > 0)) throw Error("", 0, "a search needs a positive resolution");
}

double Search::next() const {
    switch (state_) {
    case State::top:
        return high_;
    case State::bottom:
        return low_;
    case State::bisect:
        return (low_ + high_) / 2;
    default:
        throw Error("", 0, "the search is finished");
    }
}

void Search::report(bool passed) {
    switch (state_) {
    case State::top:
        if (!passed) {
            throw Error("", 0, "it fails even at the window's top, " + significant(high_, 6) + " ns");
        }
        state_ = State::bottom;
        return;
    case State::bottom:
        if (passed) {
            throw Error("", 0, "it passes even at the window's bottom, " + significant(low_, 6) + " ns");
        }
        state_ = high_ - low_ <= resolution_ ? State::done : State::bisect;
        return;
    case State::bisect:
        (passed ? high_ : low_) = (low_ + high_) / 2;
        if (high_ - low_ <= resolution_) state_ = State::done;
        return;
    default:
        throw Error("", 0, "the search is finished");
    }
}

double Search::result() const {
    if (state_ != State::done) throw Error("", 0, "the search is not finished");
    return high_;
}

}
