#pragma once

#include <stdexcept>
#include <string>

namespace aslew {

// an input problem, reported as "file:line: message" (line 0 when the whole file is meant)
class Error : public std::runtime_error {
public:
    Error(std::string file, int line, const std::string& message)
        : std::runtime_error(format(file, line, message)), file_(std::move(file)), line_(line) {}

    const std::string& file() const { return file_; }
    int line() const { return line_; }

private:
    static std::string format(const std::string& file, int line, const std::string& message) {
        if (file.empty()) return message;
        if (line > 0) return file + ":" + std::to_string(line) + ": " + message;
        return file + ": " + message;
    }

    std::string file_;
    int line_;
};

}
