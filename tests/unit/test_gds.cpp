// =============================================================================
// test_gds.cpp : GDSII records, reals and units
// =============================================================================
#include "check.hpp"

#include <cstdint>
#include <cstdio>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds/gds_writer.hpp"

using zurad::geom::Box;
using zurad::geom::Cell;
using zurad::geom::Layer;
using zurad::geom::Point;

namespace {

// -----------------------------------------------------------------------------
// Record reader
// -----------------------------------------------------------------------------
enum : int {
    kHeader = 0x00, kUnits = 0x03, kEndLib = 0x04, kBoundary = 0x08, kText = 0x0C, kLayer = 0x0D,
    kDatatype = 0x0E, kXy = 0x10, kEndEl = 0x11, kTextType = 0x16, kPresentation = 0x17,
    kString = 0x19, kStrans = 0x1A, kMag = 0x1B,
};

struct Record {
    std::size_t length = 0;
    int type = 0;
    int data = 0;
    std::vector<std::uint8_t> payload;
};

std::vector<Record> read_records(const std::string& stream) {
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < stream.size()) {
        if (stream.size() - at < 4) throw std::runtime_error("truncated record header");
        Record record;
        record.length = (static_cast<std::uint8_t>(stream[at]) << 8) | static_cast<std::uint8_t>(stream[at + 1]);
        record.type = static_cast<std::uint8_t>(stream[at + 2]);
        record.data = static_cast<std::uint8_t>(stream[at + 3]);
        if (record.length < 4 || at + record.length > stream.size()) throw std::runtime_error("bad record length");
        record.payload.assign(stream.begin() + static_cast<std::ptrdiff_t>(at + 4),
                              stream.begin() + static_cast<std::ptrdiff_t>(at + record.length));
        records.push_back(record);
        at += record.length;
    }
    return records;
}

std::vector<std::int32_t> int32s(const Record& record) {
    std::vector<std::int32_t> values;
    for (std::size_t i = 0; i + 3 < record.payload.size(); i += 4) {
        const std::uint32_t bits = (std::uint32_t{record.payload[i]} << 24) | (std::uint32_t{record.payload[i + 1]} << 16) |
                                   (std::uint32_t{record.payload[i + 2]} << 8) | std::uint32_t{record.payload[i + 3]};
        values.push_back(static_cast<std::int32_t>(bits));
    }
    return values;
}

std::int16_t int16_at(const Record& record, std::size_t index) {
    const auto bits = static_cast<std::uint16_t>((record.payload.at(2 * index) << 8) | record.payload.at(2 * index + 1));
    return static_cast<std::int16_t>(bits);
}

std::uint64_t real8_at(const Record& record, std::size_t index) {
    std::uint64_t bits = 0;
    for (std::size_t i = 0; i < 8; ++i) bits = (bits << 8) | record.payload.at(8 * index + i);
    return bits;
}

std::string hex(std::uint64_t bits) {
    char buffer[20];
    std::snprintf(buffer, sizeof buffer, "%016llX", static_cast<unsigned long long>(bits));
    return buffer;
}

std::string text_of(const Record& record) {
    std::string text(record.payload.begin(), record.payload.end());
    while (!text.empty() && text.back() == '\0') text.pop_back();
    return text;
}

std::string written(const std::vector<const Cell*>& cells) {
    std::ostringstream out;
    zurad::gds::write_library(out, "ZURAD", cells);
    return out.str();
}

}  // namespace

// -----------------------------------------------------------------------------
// 8-byte reals
// -----------------------------------------------------------------------------
TEST_CASE("real8 round trip") {
    for (double value : {1e-3, 1e-9, 0.2, 0.0, -0.2, -1e-3, 1.0, 16.0, 2026.5}) {
        CHECK_EQ(zurad::gds::decode_real8(zurad::gds::encode_real8(value)), value);
    }
}

// 1e-3 is 0.256 x 16^-2 (exponent byte 0x3E) and 1e-9 is 0.268435456 x 16^-7
// (exponent byte 0x39). The mantissa holds the double's significand exactly,
// so 1e-9 ends in 5A54. Rounding the decimal 1e-9 itself would end in 5A53.
TEST_CASE("real8 bytes of the database units") {
    CHECK_EQ(hex(zurad::gds::encode_real8(1e-3)), std::string("3E4189374BC6A7F0"));
    CHECK_EQ(hex(zurad::gds::encode_real8(1e-9)), std::string("3944B82FA09B5A54"));
    CHECK_EQ(zurad::gds::decode_real8(0x3E4189374BC6A7F0ULL), 1e-3);
    CHECK_EQ(zurad::gds::decode_real8(0x3944B82FA09B5A54ULL), 1e-9);
}

TEST_CASE("real8 zero, sign and one") {
    CHECK_EQ(zurad::gds::encode_real8(0.0), std::uint64_t{0});
    CHECK_EQ(hex(zurad::gds::encode_real8(1.0)), std::string("4110000000000000"));
    CHECK_EQ(hex(zurad::gds::encode_real8(-1.0)), std::string("C110000000000000"));
    CHECK_EQ(zurad::gds::encode_real8(-0.2), zurad::gds::encode_real8(0.2) | 0x8000000000000000ULL);
}

TEST_CASE("real8 rejects infinity") {
    CHECK_THROWS(zurad::gds::encode_real8(std::numeric_limits<double>::infinity()));
    CHECK_THROWS(zurad::gds::encode_real8(std::numeric_limits<double>::quiet_NaN()));
}

// -----------------------------------------------------------------------------
// Library stream
// -----------------------------------------------------------------------------
TEST_CASE("stream framing, header first and end of library last") {
    Cell cell("zr_cell");
    cell.add_box(Layer{8, 0}, Box{0, 0, 160, 480});
    cell.add_label(Layer{8, 25}, "Y", Point{80, 240});
    const std::string stream = written({&cell});
    const auto records = read_records(stream);

    std::size_t total = 0;
    for (const auto& record : records) {
        CHECK_EQ(record.length % 2, std::size_t{0});
        total += record.length;
    }
    CHECK_EQ(total, stream.size());

    CHECK(records.size() > 2);
    CHECK_EQ(records.front().type, int{kHeader});
    CHECK_EQ(records.front().data, 0x02);
    CHECK_EQ(records.back().type, int{kEndLib});
    CHECK_EQ(records.back().length, std::size_t{4});
}

TEST_CASE("units record holds 1e-3 and 1e-9") {
    Cell cell("zr_cell");
    cell.add_box(Layer{8, 0}, Box{0, 0, 160, 480});
    const auto records = read_records(written({&cell}));

    int found = 0;
    for (const auto& record : records) {
        if (record.type != kUnits) continue;
        ++found;
        CHECK_EQ(record.data, 0x05);
        CHECK_EQ(record.payload.size(), std::size_t{16});
        CHECK_EQ(hex(real8_at(record, 0)), std::string("3E4189374BC6A7F0"));
        CHECK_EQ(hex(real8_at(record, 1)), std::string("3944B82FA09B5A54"));
    }
    CHECK_EQ(found, 1);
}

TEST_CASE("one closed boundary per box, in nanometres") {
    Cell cell("zr_cell");
    cell.add_box(Layer{8, 0}, Box{-160, 0, 160, 480});
    cell.add_box(Layer{1, 0}, Box{1005, 2210, 1335, 3030});
    cell.add_box(Layer{189, 4}, Box{0, 0, 5760, 7560});
    const auto records = read_records(written({&cell}));

    std::vector<std::vector<std::int32_t>> outlines;
    for (std::size_t i = 0; i < records.size(); ++i) {
        if (records[i].type != kBoundary) continue;
        CHECK(i + 4 < records.size());
        CHECK_EQ(records[i + 1].type, int{kLayer});
        CHECK_EQ(records[i + 2].type, int{kDatatype});
        CHECK_EQ(records[i + 3].type, int{kXy});
        CHECK_EQ(records[i + 3].data, 0x03);
        CHECK_EQ(records[i + 4].type, int{kEndEl});
        const auto xy = int32s(records[i + 3]);
        CHECK_EQ(xy.size(), std::size_t{10});
        CHECK_EQ(xy[0], xy[8]);
        CHECK_EQ(xy[1], xy[9]);
        outlines.push_back({int16_at(records[i + 1], 0), int16_at(records[i + 2], 0), xy[0], xy[1], xy[4], xy[5]});
    }
    CHECK_EQ(outlines.size(), std::size_t{3});

    // layers come out in layer order
    CHECK(outlines[0] == (std::vector<std::int32_t>{1, 0, 1005, 2210, 1335, 3030}));
    CHECK(outlines[1] == (std::vector<std::int32_t>{8, 0, -160, 0, 160, 480}));
    CHECK(outlines[2] == (std::vector<std::int32_t>{189, 4, 0, 0, 5760, 7560}));
}

TEST_CASE("text element records in order") {
    Cell cell("zr_cell");
    cell.add_box(Layer{8, 0}, Box{0, 0, 160, 480});
    cell.add_label(Layer{8, 25}, "VDD", Point{2880, 3780});
    const auto records = read_records(written({&cell}));

    std::size_t start = records.size();
    for (std::size_t i = 0; i < records.size(); ++i) {
        if (records[i].type == kText) start = i;
    }
    CHECK(start + 8 < records.size());

    const std::vector<int> expected = {kText, kLayer, kTextType, kPresentation, kStrans, kMag, kXy, kString, kEndEl};
    for (std::size_t i = 0; i < expected.size(); ++i) CHECK_EQ(records[start + i].type, expected[i]);

    CHECK_EQ(int16_at(records[start + 1], 0), std::int16_t{8});
    CHECK_EQ(int16_at(records[start + 2], 0), std::int16_t{25});
    CHECK(int32s(records[start + 6]) == (std::vector<std::int32_t>{2880, 3780}));
    CHECK_EQ(text_of(records[start + 7]), std::string("VDD"));
}

TEST_CASE("odd-length strings are padded to even records") {
    Cell cell("zr_odd");
    cell.add_box(Layer{8, 0}, Box{0, 0, 160, 480});
    cell.add_label(Layer{8, 25}, "Y", Point{0, 0});
    const auto records = read_records(written({&cell}));
    for (const auto& record : records) CHECK_EQ(record.length % 2, std::size_t{0});
}

// -----------------------------------------------------------------------------
// Rejected input
// -----------------------------------------------------------------------------
TEST_CASE("library without cells throws") {
    std::ostringstream out;
    CHECK_THROWS(zurad::gds::write_library(out, "ZURAD", {}));
}

TEST_CASE("coordinate past 32 bits throws") {
    constexpr zurad::geom::Coord kMost = std::numeric_limits<std::int32_t>::max();
    constexpr zurad::geom::Coord kLeast = std::numeric_limits<std::int32_t>::min();

    Cell largest("zr_largest");
    largest.add_box(Layer{8, 0}, Box{kLeast, 0, kMost, 10});
    const auto records = read_records(written({&largest}));
    bool seen = false;
    for (const auto& record : records) {
        if (record.type == kXy && int32s(record).at(4) == std::numeric_limits<std::int32_t>::max()) seen = true;
    }
    CHECK(seen);

    Cell wide("zr_wide");
    wide.add_box(Layer{8, 0}, Box{0, 0, kMost + 1, 10});
    CHECK_THROWS(written({&wide}));

    Cell low("zr_low");
    low.add_box(Layer{8, 0}, Box{kLeast - 1, 0, 0, 10});
    CHECK_THROWS(written({&low}));

    Cell label("zr_label");
    label.add_box(Layer{8, 0}, Box{0, 0, 10, 10});
    label.add_label(Layer{8, 25}, "A", Point{0, kMost + 1});
    CHECK_THROWS(written({&label}));
}

TEST_CASE("layer number past 32767 throws") {
    Cell highest("zr_highest");
    highest.add_box(Layer{32767, 32767}, Box{0, 0, 10, 10});
    CHECK(!written({&highest}).empty());

    Cell layer("zr_layer");
    layer.add_box(Layer{32768, 0}, Box{0, 0, 10, 10});
    CHECK_THROWS(written({&layer}));

    Cell datatype("zr_datatype");
    datatype.add_box(Layer{8, 32768}, Box{0, 0, 10, 10});
    CHECK_THROWS(written({&datatype}));

    Cell negative("zr_negative");
    negative.add_box(Layer{-1, 0}, Box{0, 0, 10, 10});
    CHECK_THROWS(written({&negative}));

    Cell text("zr_text");
    text.add_box(Layer{8, 0}, Box{0, 0, 10, 10});
    text.add_label(Layer{40000, 25}, "A", Point{0, 0});
    CHECK_THROWS(written({&text}));
}
