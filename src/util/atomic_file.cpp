#include "util/atomic_file.hpp"

#include "util/error.hpp"

#include <cstdio>
#include <fstream>
#include <unistd.h>

namespace aslew {

void write_file_atomically(const std::string& path, const std::string& contents) {
    const std::string temporary = path + ".tmp." + std::to_string(getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw Error(path, 0, "cannot open for writing");
        out.write(contents.data(), static_cast<std::streamsize>(contents.size()));
        out.close();
        if (!out) {
            std::remove(temporary.c_str());
            throw Error(path, 0, "write failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Error(path, 0, "cannot rename the temporary file into place");
    }
}

}
