#pragma once

#include <string>

namespace aslew {

// writes a file under a temporary name beside it and renames it into place,
// so a failed run never leaves a partial output
void write_file_atomically(const std::string& path, const std::string& contents);

}
