// Numeric tables in text files: rows of numbers separated by blanks (as ngspice's wrdata and
// print write them) or by commas or semicolons (CSV). A line that is not all numbers (a header of names, a comment) is skipped.
#pragma once
#include <string>
#include <vector>

namespace table {

// The rows of numbers in `path`; throws std::runtime_error if the file cannot be read.
std::vector<std::vector<double>> read_rows(const std::string& path);

}  // namespace table
