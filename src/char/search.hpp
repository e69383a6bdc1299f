#pragma once

#include <string>

namespace aslew::chr {

// A bisection for the least offset that passes, where a larger offset is a larger margin. It first
// needs a pass at the window's top and a failure at its bottom, so a boundary outside the window
// fails the search instead of returning an edge of it.
class Search {
public:
    Search(double lowest, double highest, double resolution);

    bool done() const { return state_ == State::done; }
    // the offset to try next
    double next() const;
    // throws an Error when the window holds no boundary
    void report(bool passed);
    // the least offset that passed, within the resolution
    double result() const;

private:
    enum class State { top, bottom, bisect, done };
    State state_ = State::top;
    double low_;
    double high_;
    double resolution_;
};

}
