#include "table.h"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace table {

std::vector<std::vector<double>> read_rows(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(in, line)) {
        for (auto& ch : line)
            if (ch == ',' || ch == ';' || ch == '\t' || ch == '\r') ch = ' ';
        std::istringstream ss(line);
        std::vector<double> r;
        std::string tok;
        bool num = true;
        while (ss >> tok) {
            char* end = nullptr;
            const double v = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0') {
                num = false;
                break;
            }
            r.push_back(v);
        }
        if (num && !r.empty()) rows.push_back(r);
    }
    return rows;
}

}  // namespace table
