#pragma once
namespace decor::app {
int main(int argc, char** argv);
}
