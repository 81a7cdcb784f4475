#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

struct Failure {
    std::string what;
};

inline std::vector<Case> &cases()
{
    static std::vector<Case> all;
    return all;
}

struct Register {
    Register(const char *name, std::function<void()> body) { cases().push_back({name, body}); }
};

inline void that(bool condition, const std::string &what)
{
    if (!condition)
        throw Failure{what};
}

inline void near(double got, double want, double tolerance, const std::string &what)
{
    if (!(std::fabs(got - want) <= tolerance))
        throw Failure{what + ": got " + std::to_string(got) + ", want " + std::to_string(want) + " +- " + std::to_string(tolerance)};
}

template <typename Error, typename Body>
void throws(Body body, const std::string &what)
{
    try {
        body();
    } catch (const Error &) {
        return;
    }
    throw Failure{what + ": no error raised"};
}

struct Run {
    int status = -1;
    std::string output;
};

// standard output and exit status of a shell command
inline Run run(const std::string &command)
{
    Run result;
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    result.status = pclose(pipe);
    return result;
}

inline int run_all()
{
    int passed = 0;
    int failed = 0;
    for (const auto &test : cases()) {
        try {
            test.body();
            ++passed;
        } catch (const Failure &failure) {
            ++failed;
            std::printf("FAIL %s: %s\n", test.name.c_str(), failure.what.c_str());
        } catch (const std::exception &error) {
            ++failed;
            std::printf("FAIL %s: unexpected %s\n", test.name.c_str(), error.what());
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST(name) \
    static void name(); \
    static check::Register CHECK_JOIN(register_, name)(#name, name); \
    static void name()
