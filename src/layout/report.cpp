// =============================================================================
// report.cpp : layout figures and shapes as JSON
// =============================================================================
#include "layout/report.hpp"

#include <cstdio>
#include <string>

namespace zurad::layout {

namespace {

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string quoted(const std::string& text) {
    std::string result = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') result += '\\';
        result += c;
    }
    return result + "\"";
}

}  // namespace

void write_report(std::ostream& out, const Layout& layout, bool double_rail) {
    const double area_um2 = static_cast<double>(layout.width) * static_cast<double>(layout.height) * 1e-6;
    out << "{\n"
        << "  \"generator\": \"zurad cells\",\n"
        << "  \"cell\": " << quoted(layout.cell.name()) << ",\n"
        << "  \"template\": " << quoted(layout.frame) << ",\n"
        << "  \"site\": " << quoted(layout.site.name) << ",\n"
        << "  \"width_nm\": " << layout.width << ",\n"
        << "  \"height_nm\": " << layout.height << ",\n"
        << "  \"area_um2\": " << number(area_um2) << ",\n";
    if (double_rail) {
        const Spacing spacing = layout.half_spacing();
        out << "  \"half_spacing_nm\": {\"any\": " << number(spacing.halves_nm)
            << ", \"opposite_polarity\": " << number(spacing.opposite_polarity_nm) << "},\n";
    }

    out << "  \"boxes\": [";
    bool first = true;
    for (const auto& [layer, boxes] : layout.cell.boxes()) {
        for (const auto& box : boxes) {
            out << (first ? "\n" : ",\n") << "    [" << layer.number << ", " << layer.datatype << ", " << box.x0
                << ", " << box.y0 << ", " << box.x1 << ", " << box.y1 << "]";
            first = false;
        }
    }
    out << "\n  ],\n  \"labels\": [";
    first = true;
    for (const auto& label : layout.cell.labels()) {
        out << (first ? "\n" : ",\n") << "    [" << label.layer.number << ", " << label.layer.datatype << ", "
            << quoted(label.text) << ", " << label.at.x << ", " << label.at.y << "]";
        first = false;
    }
    out << "\n  ]\n}\n";
}

}  // namespace zurad::layout
