// GDSII stream writer
#include <cmath>
#include <cstring>
#include <fstream>

#include "bagel/tech.hpp"
#include "bagel/writers.hpp"

namespace bagel {

namespace {

class Stream {
public:
    explicit Stream(const std::string& path) : file_(path, std::ios::binary), path_(path) {
        if (!file_) throw Error(path + ": cannot write");
    }

    void record(int type, int data_type, const std::string& bytes) {
        size_t length = 4 + bytes.size();
        put16(static_cast<int>(length));
        file_.put(static_cast<char>(type));
        file_.put(static_cast<char>(data_type));
        file_.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    }
    void empty(int type) { record(type, 0, ""); }
    void int16(int type, std::initializer_list<int> values) {
        std::string bytes;
        for (int v : values) bytes += pack16(v);
        record(type, 2, bytes);
    }
    void int32(int type, const std::vector<std::int32_t>& values) {
        std::string bytes;
        for (auto v : values) bytes += pack32(v);
        record(type, 3, bytes);
    }
    void real8(int type, std::initializer_list<double> values) {
        std::string bytes;
        for (double v : values) bytes += pack_real(v);
        record(type, 5, bytes);
    }
    void text(int type, std::string value) {
        if (value.size() % 2) value.push_back('\0');
        record(type, 6, value);
    }
    void close() {
        file_.close();
        if (!file_) throw Error(path_ + ": write failed");
    }

private:
    std::ofstream file_;
    std::string path_;

    void put16(int value) {
        file_.put(static_cast<char>((value >> 8) & 0xff));
        file_.put(static_cast<char>(value & 0xff));
    }
    static std::string pack16(int value) { return {static_cast<char>((value >> 8) & 0xff), static_cast<char>(value & 0xff)}; }
    static std::string pack32(std::int32_t value) {
        auto u = static_cast<std::uint32_t>(value);
        return {static_cast<char>(u >> 24), static_cast<char>(u >> 16), static_cast<char>(u >> 8), static_cast<char>(u)};
    }
    // excess-64 base-16 real
    static std::string pack_real(double value) {
        std::string bytes(8, '\0');
        if (value == 0) return bytes;
        int sign = value < 0 ? 0x80 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1) { value /= 16; ++exponent; }
        while (value < 1.0 / 16) { value *= 16; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
        if (mantissa >> 56) { mantissa >>= 4; ++exponent; }
        bytes[0] = static_cast<char>(sign | exponent);
        for (int i = 1; i < 8; ++i) bytes[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xff);
        return bytes;
    }
};

std::int32_t coordinate(Coord value) {
    if (value > INT32_MAX || value < INT32_MIN) throw Error("coordinate out of GDSII range");
    return static_cast<std::int32_t>(value);
}

}  // namespace

void write_gds(const CellLayout& cell, const std::string& path) {
    enum { HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05, STRNAME = 0x06,
           ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0c, LAYER = 0x0d, DATATYPE = 0x0e, XY = 0x10, ENDEL = 0x11,
           TEXTTYPE = 0x16, PRESENTATION = 0x17, STRING = 0x19, STRANS = 0x1a, MAG = 0x1b };
    Stream out(path);

    // fixed timestamps keep the file reproducible
    out.int16(HEADER, {600});
    out.int16(BGNLIB, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
    out.text(LIBNAME, "bagel");
    out.real8(UNITS, {1e-3, 1e-9});
    out.int16(BGNSTR, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
    out.text(STRNAME, cell.name);

    for (auto& shape : cell.shapes) {
        const auto& info = layer_info(shape.layer);
        const Rect& r = shape.rect;
        out.empty(BOUNDARY);
        out.int16(LAYER, {info.gds_layer});
        out.int16(DATATYPE, {info.gds_datatype});
        out.int32(XY, {coordinate(r.x0), coordinate(r.y0), coordinate(r.x1), coordinate(r.y0), coordinate(r.x1),
                       coordinate(r.y1), coordinate(r.x0), coordinate(r.y1), coordinate(r.x0), coordinate(r.y0)});
        out.empty(ENDEL);
    }
    for (auto& label : cell.labels) {
        const auto& info = layer_info(label.layer);
        out.empty(TEXT);
        out.int16(LAYER, {info.gds_layer});
        out.int16(TEXTTYPE, {info.gds_datatype});
        out.record(PRESENTATION, 1, std::string{'\0', '\x05'});
        out.int32(XY, {coordinate(label.x), coordinate(label.y)});
        out.text(STRING, label.text);
        out.empty(ENDEL);
    }

    out.empty(ENDSTR);
    out.empty(ENDLIB);
    out.close();
}

}  // namespace bagel
