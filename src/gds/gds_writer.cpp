// =============================================================================
// gds_writer.cpp : GDSII stream writer, 1 nm database unit
// =============================================================================
#include "gds/gds_writer.hpp"

#include <cmath>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace zurad::gds {

namespace {

// record types
enum : std::uint8_t {
    kHeader = 0x00, kBgnLib = 0x01, kLibName = 0x02, kUnits = 0x03, kEndLib = 0x04,
    kBgnStr = 0x05, kStrName = 0x06, kEndStr = 0x07, kBoundary = 0x08, kText = 0x0C,
    kLayer = 0x0D, kDatatype = 0x0E, kXy = 0x10, kEndEl = 0x11, kTextType = 0x16,
    kPresentation = 0x17, kString = 0x19, kStrans = 0x1A, kMag = 0x1B,
};

// data types
enum : std::uint8_t { kNoData = 0x00, kBits = 0x01, kInt16 = 0x02, kInt32 = 0x03, kReal8 = 0x05, kAscii = 0x06 };

class Stream {
public:
    explicit Stream(std::ostream& out) : out_(out) {}

    void record(std::uint8_t type, std::uint8_t data, const std::vector<std::uint8_t>& payload) {
        const std::size_t length = payload.size() + 4;
        if (length > 0xFFFF) throw std::length_error("GDSII record too long");
        put16(static_cast<std::uint16_t>(length));
        out_.put(static_cast<char>(type));
        out_.put(static_cast<char>(data));
        out_.write(reinterpret_cast<const char*>(payload.data()),
                   static_cast<std::streamsize>(payload.size()));
    }

    void empty(std::uint8_t type) { record(type, kNoData, {}); }

    void int16s(std::uint8_t type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> payload;
        for (auto value : values) append16(payload, static_cast<std::uint16_t>(value));
        record(type, kInt16, payload);
    }

    void bits(std::uint8_t type, std::uint16_t value) {
        std::vector<std::uint8_t> payload;
        append16(payload, value);
        record(type, kBits, payload);
    }

    void int32s(std::uint8_t type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> payload;
        for (auto value : values) {
            const auto bits = static_cast<std::uint32_t>(value);
            append16(payload, static_cast<std::uint16_t>(bits >> 16));
            append16(payload, static_cast<std::uint16_t>(bits & 0xFFFF));
        }
        record(type, kInt32, payload);
    }

    void reals(std::uint8_t type, const std::vector<double>& values) {
        std::vector<std::uint8_t> payload;
        for (auto value : values) {
            const std::uint64_t bits = encode_real8(value);
            for (int shift = 56; shift >= 0; shift -= 8) payload.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, kReal8, payload);
    }

    void ascii(std::uint8_t type, const std::string& text) {
        std::vector<std::uint8_t> payload(text.begin(), text.end());
        if (payload.size() % 2 != 0) payload.push_back(0);
        record(type, kAscii, payload);
    }

private:
    static void append16(std::vector<std::uint8_t>& payload, std::uint16_t value) {
        payload.push_back(static_cast<std::uint8_t>(value >> 8));
        payload.push_back(static_cast<std::uint8_t>(value & 0xFF));
    }

    void put16(std::uint16_t value) {
        out_.put(static_cast<char>(value >> 8));
        out_.put(static_cast<char>(value & 0xFF));
    }

    std::ostream& out_;
};

std::int32_t checked(geom::Coord value) {
    if (value > std::numeric_limits<std::int32_t>::max() || value < std::numeric_limits<std::int32_t>::min()) {
        throw std::out_of_range("coordinate outside the GDSII 32-bit range");
    }
    return static_cast<std::int32_t>(value);
}

std::int16_t layer_field(int value) {
    if (value < 0 || value > 32767) throw std::out_of_range("layer or datatype outside 0..32767");
    return static_cast<std::int16_t>(value);
}

// fixed time stamp keeps rebuilt files identical
const std::vector<std::int16_t> kStamp = {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};

void boundary(Stream& stream, const geom::Layer& layer, const std::vector<geom::Point>& points) {
    stream.empty(kBoundary);
    stream.int16s(kLayer, {layer_field(layer.number)});
    stream.int16s(kDatatype, {layer_field(layer.datatype)});
    std::vector<std::int32_t> xy;
    for (const auto& point : points) {
        xy.push_back(checked(point.x));
        xy.push_back(checked(point.y));
    }
    xy.push_back(checked(points.front().x));
    xy.push_back(checked(points.front().y));
    stream.int32s(kXy, xy);
    stream.empty(kEndEl);
}

}  // namespace

// -----------------------------------------------------------------------------
// 8-byte real
// -----------------------------------------------------------------------------
std::uint64_t encode_real8(double value) {
    if (value == 0.0) return 0;
    if (!std::isfinite(value)) throw std::domain_error("GDSII real must be finite");
    std::uint64_t sign = 0;
    if (value < 0) {
        sign = 0x8000000000000000ULL;
        value = -value;
    }
    int exponent = 0;
    while (value >= 1.0) {
        value /= 16.0;
        ++exponent;
    }
    while (value < 1.0 / 16.0) {
        value *= 16.0;
        --exponent;
    }
    if (exponent + 64 < 0 || exponent + 64 > 127) throw std::out_of_range("GDSII real out of range");
    const auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(value, 56)));
    return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | (mantissa & 0x00FFFFFFFFFFFFFFULL);
}

double decode_real8(std::uint64_t bits) {
    const double sign = (bits & 0x8000000000000000ULL) ? -1.0 : 1.0;
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const double mantissa = std::ldexp(static_cast<double>(bits & 0x00FFFFFFFFFFFFFFULL), -56);
    return sign * mantissa * std::pow(16.0, exponent);
}

// -----------------------------------------------------------------------------
// Library
// -----------------------------------------------------------------------------
void write_library(std::ostream& out, const std::string& library_name,
                   const std::vector<const geom::Cell*>& cells) {
    if (cells.empty()) throw std::invalid_argument("GDSII library needs at least one cell");
    Stream stream(out);
    stream.int16s(kHeader, {600});
    stream.int16s(kBgnLib, kStamp);
    stream.ascii(kLibName, library_name);
    stream.reals(kUnits, {kUserUnitsPerDbUnit, kMetresPerDbUnit});

    for (const auto* cell : cells) {
        stream.int16s(kBgnStr, kStamp);
        stream.ascii(kStrName, cell->name());
        for (const auto& [layer, boxes] : cell->boxes()) {
            for (const auto& box : boxes) {
                boundary(stream, layer, {{box.x0, box.y0}, {box.x1, box.y0}, {box.x1, box.y1}, {box.x0, box.y1}});
            }
        }
        for (const auto& polygon : cell->polygons()) boundary(stream, polygon.layer, polygon.points);
        for (const auto& label : cell->labels()) {
            stream.empty(kText);
            stream.int16s(kLayer, {layer_field(label.layer.number)});
            stream.int16s(kTextType, {layer_field(label.layer.datatype)});
            stream.bits(kPresentation, 0x0005);  // centre, middle
            stream.bits(kStrans, 0);
            stream.reals(kMag, {0.2});
            stream.int32s(kXy, {checked(label.at.x), checked(label.at.y)});
            stream.ascii(kString, label.text);
            stream.empty(kEndEl);
        }
        stream.empty(kEndStr);
    }
    stream.empty(kEndLib);
}

void write_file(const std::string& path, const std::string& library_name,
                const std::vector<const geom::Cell*>& cells) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path);
    write_library(out, library_name, cells);
    out.close();
    if (!out) throw std::runtime_error("write failed: " + path);
}

}  // namespace zurad::gds
